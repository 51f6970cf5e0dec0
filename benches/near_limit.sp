PARCEL step up and gap at an input just above the series limit
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=37u rload=600k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then 5 uA, a step up to iin at 150 us and a 5 us gap at 250 us
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Inear 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*5u} 150u {(1-trimming)*5u} 150.1u {(1-trimming)*iin}
+ 250u {(1-trimming)*iin} 250.1u 0 255u 0 255.1u {(1-trimming)*iin})
Vrect rect v1 0

.option reltol=1e-6 abstol=1e-13

.include trim.inc

.control
save v(v2) v(v1) i(vshunt) v(xdut.gap) v(xdut.xshunt.d)
tran 100n 350u

* step up from the lowest input
meas tran step_peak_v max v(v2) from=150u to=250u
meas tran step_low_v min v(v2) from=150u to=250u
meas tran step_settled_v avg v(v2) from=230u to=250u
meas tran bypass_before_ua avg i(vshunt) from=130u to=150u
meas tran bypass_settled_ua avg i(vshunt) from=230u to=250u

* gap and the input's return
meas tran gap_lowest_v min v(v2) from=250u to=270u
meas tran return_peak_v max v(v2) from=255u to=350u
meas tran gap_high_v max v(xdut.gap) from=250u to=256u
meas tran d_before_v avg v(xdut.xshunt.d) from=240u to=250u
meas tran d_in_gap_v min v(xdut.xshunt.d) from=250u to=256u
let droop_mv = (step_settled_v - gap_lowest_v)*1000
print droop_mv
meas tran settled_v avg v(v2) from=330u to=350u
.endc
