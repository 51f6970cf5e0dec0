PARCEL comparator alone, input offset on a held V2
.include ../circuits/comparator.spice
.include ../model/comparator_alone.inc

* target stepped by 0.1 mV a decision from 3 mV below V2, each level set a quarter period
* before the clock's rising edge
.param period=4u step=0.1m start=-3m
Btarget target_source 0 v = 1.2 + start + step*floor((time - period/4)/period)
Vfire fire 0 pulse(0 1.2 2u 10n 10n 1.99u 4u)

.control
set num_threads=1
save v(cmp_out) v(target_source)
tran 20n 244u
* The output falls once, at the first level above the trip point, so the trip point lies half a
* step below the level held at the fall.
meas tran fall_s when v(cmp_out)=0.6 fall=1
meas tran level_v find v(target_source) at=$&fall_s
let offset_mv = (1.2 - (level_v - 0.05e-3))*1000
print offset_mv
.endc
