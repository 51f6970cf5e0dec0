PARCEL current into V2 from the series block through the first start
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param istep=50u rload=60k

.include ammeters.inc

* rectifier: a step from an empty rail at the mid code
Irect 0 rect pwl(0 0 1u 0 1.1u {istep})
Vrect rect v1 0

.option reltol=1e-6 abstol=1e-13

.control
save v(v2) v(v1) v(ref_ok) v(iref) i(vseries_out)

* start and main path together, 1 us after ref_ok and at their peak
tran 50n 150u
let series = i(vseries_out)
meas tran ref_ok_rise when v(ref_ok)=0.6 rise=1
let probe_time = ref_ok_rise + 1u
meas tran series_at_ref_ok find series at=$&probe_time
meas tran v2_at_ref_ok find v(v2) at=$&probe_time
meas tran series_peak max series from=1u to=150u
meas tran series_settled avg series from=130u to=150u
let series_at_ref_ok_ua = series_at_ref_ok*1e6
let series_peak_ua = series_peak*1e6
let series_settled_ua = series_settled*1e6
let ref_ok_us = (ref_ok_rise - 1u)*1e6
print ref_ok_us series_at_ref_ok_ua series_peak_ua series_settled_ua
.endc
