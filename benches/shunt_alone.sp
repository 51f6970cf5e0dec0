PARCEL fine shunt alone, V2 at both ends of the trim range, 20 uA into 600 kOhm
.include ../circuits/shunt.spice
.include code_pins.inc

* shunt with its sink fed from V2, gap low and its V1 plate on V2
Xdut v2 v2 v2 iref_in ref_ok 0 t0 t1 t2 t3 t4 th 0 shunt
Viref v2 iref_in 0
Xwok ref_ok 0 cparasitic c=15f
Rload v2 0 600k
Xcload v2 0 cap_cmim w=447.2u l=447.2u
Irect 0 v2 pwl(0 0 1u 20u)

.control
save v(v2)
alterparam code=0
reset
tran 200n 100u
meas tran v2_code0_v avg v(v2) from=80u to=100u
set low = $&v2_code0_v
alterparam code=63
reset
tran 200n 100u
meas tran v2_code63_v avg v(v2) from=80u to=100u
let low = $low
let step_mv = (v2_code63_v - low)*1000/63
let margin_low = (1.2 - low)*1000/step_mv
let margin_high = (v2_code63_v - 1.2)*1000/step_mv
let trim_margin_codes = margin_low
if margin_high < margin_low
  let trim_margin_codes = margin_high
end
print step_mv trim_margin_codes
.endc
