PARCEL coarse clamp alone, V1 at 2 mA with a 100 ns edge from an empty rail
.include ../circuits/clamp.spice

* clamp with its bypass on V1, the rectifier's 10 pF and nothing else
Xdut v1 v1 0 clamp
Xcv1 v1 0 cap_cmim w=81.6u l=81.6u
Irect 0 v1 pwl(0 0 1u 0 1.1u 2m)

.control
save v(v1)
tran 20n 30u
meas tran v1_max_v max v(v1)
meas tran v1_settled_v avg v(v1) from=25u to=30u
.endc
