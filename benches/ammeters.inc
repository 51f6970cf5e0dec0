* PARCEL blocks with an ammeter in each supply pin

* blocks wired as in the top level
Xclamp clamp_v1 clamp_byp 0 clamp
Vclamp_supply v1 clamp_v1 0
Vclamp_byp v1 clamp_byp 0
Xseries series_v1 series_v2 iref ref_ok gap 0 series
Vseries_in v1 series_v1 0
Vseries_out series_v2 v2 0
Xshunt v1 shunt_v2 shunt_byp iref ref_ok gap t0 t1 t2 t3 t4 th 0 shunt
Vshunt_supply v2 shunt_v2 0
Vshunt_byp v2 shunt_byp 0
Xcomparator comparator_v2 vtarget cmp_clk cmp_out 0 comparator
Vcomparator_supply v2 comparator_v2 0
Vclock cmp_clk 0 0
Xw1 iref 0 cparasitic c=15f
Xw2 ref_ok 0 cparasitic c=15f
Xw3 gap 0 cparasitic c=15f
Xw4 cmp_out 0 cparasitic c=10f
