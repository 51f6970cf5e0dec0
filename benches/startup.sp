PARCEL start-up from an empty rail at 5 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param rload=600k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then a ramp from 0 to 5 uA over 100 us
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Iramp 0 rect pwl(0 0 100u {(1-trimming)*5u})
Vrect rect v1 0

* Tighten reltol for the start-up edges: at 1e-4 the solver accepts loose points as ref_ok rises
* and the gap latch settles, and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.include trim.inc

.control
save v(v2) v(xdut.ref_ok)
tran 200n 500u
meas tran v2_final_v avg v(v2) from=480u to=500u
meas tran ref_ok_rise when v(xdut.ref_ok)=0.6 rise=1
let ref_ok_us = ref_ok_rise*1e6
print ref_ok_us
.endc
