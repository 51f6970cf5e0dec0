* PARCEL comparator alone for the offset fit

* comparator on a held V2, its target pin through 1 kOhm
Xcmp v2 vtarget cmp_clk cmp_out 0 comparator
Vrail2 v2 0 1.2
Rtarget target_source vtarget 1k
Xwout cmp_out 0 cparasitic c=10f
Xwclk cmp_clk 0 cparasitic c=10f

* clock through two kit inverters on V2, as the logic drives it
Xfire1 fire_n fire v2 0 sg13g2_inv_1
Xfire2 cmp_clk fire_n v2 0 sg13g2_inv_1
