PARCEL series path alone at its limit, V1 held at 2.0 V and V2 at 1.20 V
.include ../circuits/series.spice
.include ../circuits/shunt.spice
.include code_pins.inc

* series path between held rails, iref and ref_ok from the shunt at the mid code
.include ../model/series_limit.inc

.control
save i(vseries_out) v(ref_ok)
tran 500n 150u
meas tran ref_ok_v min v(ref_ok) from=130u to=150u
if ref_ok_v lt 0.6
  echo "Error: series_alone: the reference is not running"
end
meas tran early_a avg i(vseries_out) from=110u to=130u
meas tran limit_a avg i(vseries_out) from=130u to=150u
let limit_ua = limit_a*1e6
let drift_ua = (limit_a - early_a)*1e6
print limit_ua drift_ua
.endc
