* PARCEL regulator top
.include clamp.spice
.include series.spice
.include shunt.spice
.include comparator.spice

.subckt parcel v1 v2 vss vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt
Xclamp v1 byp_clamp vss clamp
Xseries v1 v2 iref ref_ok gap vss series
Xshunt v1 v2 byp_shunt iref ref_ok gap t0 t1 t2 t3 t4 th vss shunt
Xcomparator v2 vtarget cmp_clk cmp_out vss comparator

* wire loads between blocks
Xw1 iref vss cparasitic c=15f
Xw2 ref_ok vss cparasitic c=15f
Xw3 gap vss cparasitic c=15f
Xw4 cmp_out vss cparasitic c=10f
Xw5 cmp_clk vss cparasitic c=10f
.ends parcel
