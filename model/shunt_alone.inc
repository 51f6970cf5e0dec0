* PARCEL shunt alone for the model fit

* shunt with its sink fed from V2, gap low and its V1 plate on V2
Xdut v2 v2 byp iref_in ref_ok 0 t0 t1 t2 t3 t4 th 0 shunt
Viref v2 iref_in 0
Vbypass v2 byp 0
Xwok ref_ok 0 cparasitic c=15f

* load and storage capacitor
Rload v2 0 600k
Xcload v2 0 cap_cmim w=447.2u l=447.2u

* input current into V2 through an ammeter
Vinput input v2 0

* temperature probe
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg
