PARCEL bias currents at 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=50u

.include ammeters.inc

* rectifier
Irect 0 rect pwl(0 0 1u 0 1.1u {iin})
Vrect rect v1 0

.control
save v(v2) v(ref_ok) i(vclamp_supply) i(vseries_in) i(vseries_out) i(vshunt_supply) i(vcomparator_supply) i(vshunt_byp)
tran 200n 250u
meas tran v2_v avg v(v2) from=200u to=250u
meas tran ref_ok_v min v(ref_ok) from=200u to=250u
meas tran shunt_bypass_ua avg i(vshunt_byp) from=200u to=250u
if ref_ok_v lt 0.6
  echo "Error: bias: the reference is not running"
end
if shunt_bypass_ua lt 0.5e-6
  echo "Error: bias: the shunt's bypass device carries no current"
end
meas tran clamp_a avg i(vclamp_supply) from=200u to=250u
meas tran series_in_a avg i(vseries_in) from=200u to=250u
meas tran series_out_a avg i(vseries_out) from=200u to=250u
meas tran shunt_a avg i(vshunt_supply) from=200u to=250u
meas tran comparator_a avg i(vcomparator_supply) from=200u to=250u
let clamp_ua = clamp_a*1e6
let series_ua = (series_in_a - series_out_a)*1e6
let shunt_ua = shunt_a*1e6
let comparator_ua = comparator_a*1e6
let series_limit_ua = series_out_a*1e6
let ibias_ua = clamp_ua + series_ua + shunt_ua + comparator_ua
print clamp_ua series_ua shunt_ua comparator_ua series_limit_ua ibias_ua
.endc
