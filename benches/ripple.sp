PARCEL trimmed rail under input ripple
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=1m ripple=0.5 fripple=100k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then iin with a sine of ripple times iin from 200 us
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Iinput 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*iin})
Iripple 0 rect sin(0 {(1-trimming)*ripple*iin} {fripple} 200u)
Vrect rect v1 0

* Tighten reltol for the gap detector's edges: a deep ripple crosses the series limit and fires
* gap, and at 1e-4 the solver then stops with 'timestep too small' at V1.
.option reltol=1e-5

.include trim.inc

.control
save v(v2) v(xdut.xshunt.r2top) v(xdut.ref_ok)
tran 100n 500u
meas tran v2_before_v avg v(v2) from=180u to=200u
meas tran v2_min_v min v(v2) from=300u to=500u
meas tran v2_max_v max v(v2) from=300u to=500u
meas tran r2top_min_v min v(xdut.xshunt.r2top) from=300u to=500u
meas tran r2top_max_v max v(xdut.xshunt.r2top) from=300u to=500u
meas tran ref_ok_min_v min v(xdut.ref_ok) from=200u to=500u
let r2top_ripple_mv = (r2top_max_v - r2top_min_v)*1000
let v2_ripple_mv = (v2_max_v - v2_min_v)*1000
print v2_ripple_mv r2top_ripple_mv
.endc
