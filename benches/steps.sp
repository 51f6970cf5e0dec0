PARCEL input steps and gaps from an empty rail
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param istep=50u
.param lowest={rload > 100k ? 5u : 30u}
.param middle={istep > 100u ? 50u : lowest}

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then steps, gaps and steps down to a lower current, two
* gaps 1.5 us apart, and a fall to zero over 200 us as the tag leaves the field
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Isteps 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*istep}
+ 150u {(1-trimming)*istep} 150.1u 0 155u 0 155.1u {(1-trimming)*istep}
+ 255u {(1-trimming)*istep} 255.1u 0 305u 0 305.1u {(1-trimming)*istep}
+ 405u {(1-trimming)*istep} 405.1u {(1-trimming)*middle}
+ 505u {(1-trimming)*middle} 505.1u {(1-trimming)*istep}
+ 605u {(1-trimming)*istep} 605.1u {(1-trimming)*lowest}
+ 705u {(1-trimming)*lowest} 705.1u {(1-trimming)*istep}
+ 805u {(1-trimming)*istep} 805.1u 0 815u 0 815.1u {(1-trimming)*istep}
+ 915u {(1-trimming)*istep} 915.1u 0 935u 0 935.1u {(1-trimming)*istep}
+ 1035u {(1-trimming)*istep} 1035.1u 0 1065u 0 1065.1u {(1-trimming)*istep}
+ 1165u {(1-trimming)*istep} 1165.1u 0 1170u 0 1170.1u {(1-trimming)*istep}
+ 1171.6u {(1-trimming)*istep} 1171.7u 0 1176.7u 0 1176.8u {(1-trimming)*istep}
+ 1275u {(1-trimming)*istep} 1475u 0)
Vrect rect v1 0

* The trim prologue runs at the project's reltol of 1e-4 (its code is the same at 1e-6); the steps
* run at 1e-5 with abstol 1e-13, set after the prologue's last reset. At 1e-4 the solver accepted
* loose points while V1 fell at the start of a gap and then stopped with 'timestep too small' at V1;
* the fall to zero stopped at ff_cold at the default abstol as the series current passed the gap
* trip at about 2 uA, where the gap detector's branches carry a few nA.

.include trim.inc

.control
save v(v2) v(v1) i(vrect) i(vclamp) v(xdut.gap) v(xdut.ref_ok)
option reltol=1e-5 abstol=1e-13
tran 200n 1575u
let iin = i(vrect)
let clamp = i(vclamp)
wrdata steps.txt v(v2) v(v1) iin clamp v(xdut.gap)

* time from the first step until ref_ok rises
meas tran ref_ok_rise when v(xdut.ref_ok)=0.6 rise=1
let ref_ok_us = (ref_ok_rise - 1u)*1e6
print ref_ok_us
.endc
