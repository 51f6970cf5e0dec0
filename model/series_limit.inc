* PARCEL series path at its limit for the model fit

* series path fed from held rails, with the shunt for iref and ref_ok
Xseries v1 series_v2 iref ref_ok gap 0 series
Vseries_out series_v2 v2 0
Xshunt v1 v2 v2 iref ref_ok gap t0 t1 t2 t3 t4 th 0 shunt
Xw1 iref 0 cparasitic c=15f
Xw2 ref_ok 0 cparasitic c=15f
Xw3 gap 0 cparasitic c=15f

* V1 at a clamp level above the limit, V2 at its target
Vrail1 v1 0 pwl(0 0 10u 2.0)
Vrail2 v2 0 pwl(0 0 10u 1.2)

* temperature probe
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg
