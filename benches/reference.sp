PARCEL untrimmed V2 at -20, 27 and 70 C, mid code, 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

.control
save v(v2) v(xdut.ref_ok) v(xdut.xshunt.r2top)
option temp=-20
tran 200n 200u
meas tran v2_cold_v avg v(v2) from=180u to=200u
meas tran r2_cold_v avg v(xdut.xshunt.r2top) from=180u to=200u
set v2_cold = $&v2_cold_v
reset
option temp=27
tran 200n 200u
meas tran v2_room_v avg v(v2) from=180u to=200u
meas tran r2_room_v avg v(xdut.xshunt.r2top) from=180u to=200u
set v2_room = $&v2_room_v
reset
option temp=70
tran 200n 200u
meas tran v2_hot_v avg v(v2) from=180u to=200u
meas tran r2_hot_v avg v(xdut.xshunt.r2top) from=180u to=200u
let cold_drift_mv = ($v2_cold - $v2_room)*1000
let hot_drift_mv = (v2_hot_v - $v2_room)*1000
print cold_drift_mv hot_drift_mv
.endc
