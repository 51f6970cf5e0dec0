PARCEL long input gap from the lowest input, V1 against V2
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=5u rload=600k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then the lowest input with a 50 us gap at 300 us
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Igap 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*iin} 300u {(1-trimming)*iin} 300.1u 0 350u 0 350.1u {(1-trimming)*iin})
Vrect rect v1 0

.option reltol=1e-6

.include trim.inc

.control
save v(v2) v(v1) v(xdut.gap)
tran 100n 450u
let lead = v(v2) - v(v1)

* V1 below V2 in the gap, where the well switches could conduct together
meas tran v2_before_v avg v(v2) from=280u to=300u
meas tran v2_lowest_v min v(v2) from=300u to=351u
meas tran v1_below_v2_max_v max lead from=300u to=351u
meas tran gap_in_gap_v min v(xdut.gap) from=302u to=350u
let droop_mv = (v2_before_v - v2_lowest_v)*1000
let v1_below_v2_mv = v1_below_v2_max_v*1000
print droop_mv v1_below_v2_mv
meas tran v2_after_v avg v(v2) from=430u to=450u
.endc
