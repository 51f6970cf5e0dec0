PARCEL series path output conductance at its limit, from two trim codes at 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=50u

* blocks with ammeters
Xclamp clamp_v1 clamp_byp 0 clamp
Vclamp_supply v1 clamp_v1 0
Vclamp_byp v1 clamp_byp 0
Xseries v1 series_v2 iref ref_ok gap 0 series
Vseries_out series_v2 v2 0
Xshunt v1 v2 shunt_byp iref ref_ok gap t0 t1 t2 t3 t4 th 0 shunt
Vshunt_byp v2 shunt_byp 0
Xcomparator v2 vtarget cmp_clk cmp_out 0 comparator
Vclock cmp_clk 0 0
Xw1 iref 0 cparasitic c=15f
Xw2 ref_ok 0 cparasitic c=15f
Xw3 gap 0 cparasitic c=15f
Xw4 cmp_out 0 cparasitic c=10f

* rectifier
Irect 0 rect pwl(0 0 1u 0 1.1u {iin})
Vrect rect v1 0

* Tighten reltol for the start-up edges: at 1e-4 the solver accepts loose points as ref_ok rises
* and the gap latch settles, and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.control
* The two codes move V2 by about 80 mV through the closed loop, while the series path stays
* at its limit and the clamp takes the rest of the input.
save v(v2) v(ref_ok) i(vseries_out) i(vshunt_byp) i(vclamp_byp)
set level = 0
foreach code 24 40
  alterparam code=$code
  reset
  tran 200n 250u
  meas tran v2_v avg v(v2) from=200u to=250u
  meas tran series_a avg i(vseries_out) from=200u to=250u
  meas tran ref_ok_v min v(ref_ok) from=200u to=250u
  meas tran bypass_a avg i(vshunt_byp) from=200u to=250u
  meas tran clamp_a avg i(vclamp_byp) from=200u to=250u
  if ref_ok_v lt 0.6
    echo "Error: series_conductance: the reference is not running at code $code"
  end
  if bypass_a lt 0.5e-6
    echo "Error: series_conductance: the shunt's bypass device carries no current at code $code"
  end
  if clamp_a lt 1e-6
    echo "Error: series_conductance: the input is not above the series limit at code $code"
  end
  if $level eq 0
    set v2_low = $&v2_v
    set series_low = $&series_a
  else
    set v2_high = $&v2_v
    set series_high = $&series_a
  end
  let next = $level + 1
  set level = $&next
end

* compare the two levels
* Vectors made in one run's plot are gone in the next, so the levels travel as variables.
let v2_low_v = $v2_low
let v2_high_v = $v2_high
let series_low_ua = $series_low*1e6
let series_high_ua = $series_high*1e6
print v2_low_v v2_high_v series_low_ua series_high_ua
if v2_high_v - v2_low_v lt 0.04
  echo "Error: series_conductance: the codes moved V2 by less than 40 mV"
end
let series_conductance_us = (series_high_ua - series_low_ua)/(v2_high_v - v2_low_v)
print series_conductance_us
.endc
