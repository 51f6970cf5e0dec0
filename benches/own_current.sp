PARCEL own current at 5 uA into 600 kOhm from an empty rail, at a stored code
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=5u

.include ammeters.inc

* rectifier
Irect 0 rect pwl(0 0 1u 0 1.1u {iin})
Vrect rect v1 0

* Tighten reltol for the start-up edges: at 1e-4 the solver accepts loose points as ref_ok rises
* and the gap latch settles, and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.control
save v(v2) v(ref_ok) i(vclamp_supply) i(vseries_in) i(vseries_out) i(vshunt_supply) i(vcomparator_supply) i(vshunt_byp)
tran 200n 400u

* check the rail
meas tran v2_v avg v(v2) from=350u to=400u
meas tran v2_max_v max v(v2) from=350u to=400u
meas tran v2_min_v min v(v2) from=350u to=400u
meas tran ref_ok_v min v(ref_ok) from=350u to=400u
meas tran bypass_a avg i(vshunt_byp) from=350u to=400u
let v2_ripple_mv = (v2_max_v - v2_min_v)*1000
let bypass_ua = bypass_a*1e6
print v2_ripple_mv bypass_ua

* sum the branches
meas tran clamp_a avg i(vclamp_supply) from=350u to=400u
meas tran series_in_a avg i(vseries_in) from=350u to=400u
meas tran series_out_a avg i(vseries_out) from=350u to=400u
meas tran shunt_a avg i(vshunt_supply) from=350u to=400u
meas tran comparator_a avg i(vcomparator_supply) from=350u to=400u
let clamp_ua = clamp_a*1e6
let series_ua = (series_in_a - series_out_a)*1e6
let shunt_ua = shunt_a*1e6
let comparator_ua = comparator_a*1e6
let own_ua = clamp_ua + series_ua + shunt_ua + comparator_ua
print clamp_ua series_ua shunt_ua comparator_ua own_ua

* A rail that stalls below its reference leaves the bypass dry, and its own current is then
* not the regulated one, so the run is refused after the figures are printed.
if ref_ok_v lt 0.6
  echo "Error: own_current: the reference is not running"
end
if bypass_ua lt 0.5
  echo "Error: own_current: the shunt's bypass device carries no current, so the rail has stalled"
end
if v2_ripple_mv gt 10
  echo "Error: own_current: V2 is not at rest"
end
.endc
