* PARCEL fine shunt
.subckt shunt v1 v2 byp iref ref_ok gap t0 t1 t2 t3 t4 th vss

* PTAT core
Xmp1 gp gp v2 v2 sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ W/L of the 2/4 um copies at four times their area, against mismatch, 40 nA a branch
Xmp2 gk gp v2 v2 sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmcb gk gk gn vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy of mcas, biases it from the core
Xmn1 gn gn vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long, keeps Vgs near 0.2 V, area against mismatch
Xmn2a sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ eight units, ratio 8
Xmn2b sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2c sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2d sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2e sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2f sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2g sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2h sc gn sr vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmcas gp gk sc vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds the mn2 drains at gn against DIBL from V2
Xr1 sr vss vss rppd w=0.5u l=2793u  $ 70 units, n VT ln 8 over 40 nA

* core start-up and ref_ok
* The injector feeds the mn1 side, so gp carries the cascoded leg alone and x falls only once that
* leg conducts. ref_ok adds a second pull-down on x, so x snaps through mid-rail.
Xmsu x r2top v2 v2 sg13_lv_pmos w=0.3u l=5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 0.6 of m6, about 15 nA, ten times the pull-down leakage at 70 C
Xmsk xs gp v2 v2 sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ quarter copy of the cascoded leg
Xmsm xs xs vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmsd x xs vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ eight times xs, about 80 nA
Xmsh x ref_ok xh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ hysteresis switch
Xmss xh xs vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ another 80 nA once ref_ok is high
Xmsi gk ref_ok v2 v2 sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ injector into the mn1 stack while ref_ok is low
Xcx v2 x cap_cmim w=7u l=7u  $ 75 fF, x rides up with V2, so ref_ok stays low while the core is dead
Xmok_p ref_ok x v2 v2 sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long pair, ref_ok edges of about 0.25 us into the series start switch gate
Xmok_n ref_ok x vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CTAT share, Vgs of mc1 over r3
Xmp4 yc gp v2 v2 sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 20 nA bias
Xmc1 yc xc vss vss sg13_lv_nmos w=4u l=40u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ large area, its Vgs spreads 12 % of its 0 K value against 20 % at 0.5/8 um
Xmc2 gc yc xc vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ high Vgs keeps mc1 saturated
Xr3 xc vss vss rppd w=0.5u l=3910.2u  $ 98 units, 2 MOhm, about 75 nA for a fast xc
Xmpc gc gc v2 v2 sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 units, 37 nA a unit as before
* The pole capacitor on yc goes to vss. Tied to V2, it would carry every V2 step into the CTAT current
* and lift r2top by about 2.5 times the step, which turns M6's sense around above this loop's bandwidth.
Xcyc yc vss cap_cmim w=18.3u l=18.3u  $ 0.5 pF, dominant pole of the mc1 and mc2 loop
Xmsy yc ref_ok v2 v2 sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ lifts yc with the core injector

* R2 current, weights fitted to a sweep of -20, 27 and 70 C at tt, ss and ff
Xmp3 r2top gp v2 v2 sg13_lv_pmos w=7.71u l=4u ad=2.621p as=2.621p pd=16.1u ps=16.1u  $ PTAT share, 3.86 units
Xmpc2 r2top gc v2 v2 sg13_lv_pmos w=4.77u l=4u ad=1.622p as=1.622p pd=10.22u ps=10.22u  $ CTAT share, 2.39 units

* R2 and its trim ladder, segments at the ground end
Xr2a r2top tap vss rppd w=0.5u l=2593.5u  $ 65 units
Xr2b tap s4 vss rppd w=0.5u l=2753.1u  $ 69 units, tap at 0.51 of the fixed part, releases the hold near 0.9 V, 0.3 V below V_ref
Xrs4 s4 s3 vss rppd w=0.5u l=1276.8u  $ 16 LSB
Xrs3 s3 s2 vss rppd w=0.5u l=638.4u
Xrs2 s2 s1 vss rppd w=0.5u l=319.2u
Xrs1 s1 s0 vss rppd w=0.5u l=159.6u
Xrs0 s0 sh vss rppd w=0.5u l=79.8u  $ 42 kOhm, 10 mV at V2
Xrsh sh vss vss rppd w=0.5u l=39.9u  $ half step
Xsw4 s4 t4 s3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ under 1 kOhm, 0.2 mV
Xsw3 s3 t3 s2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2 s2 t2 s1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1 s1 t1 s0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0 s0 t0 sh vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xswh sh th vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* weighted current for iref and the sink
Xmp5 nw gp v2 v2 sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpc3 nw gc v2 v2 sg13_lv_pmos w=2.22u l=4u ad=0.755p as=0.755p pd=5.12u ps=5.12u  $ 1.11 times the width of mp5, kept from the first cut, while mpc2 is now 0.62 times mp3
Xmns ns ns vss vss sg13_lv_nmos w=2.6u l=4u ad=0.884p as=0.884p pd=5.88u ps=5.88u

* cascode of mp5 and mpc3
Xmpk ns pc nw v2 sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ dense, holds nw about 0.2 V below V2
Xpcb pc pc v2 v2 sg13_lv_pmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ sparse, 0.2 V more Vsg than mpk
Xnpc pc gn vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about 15 nA, from the core because a sink on ns would keep this leg off for good

* iref sink, regulated cascode
* Every lv NMOS here loses 30 to 120 %/V of its weak-inversion current to its drain voltage,
* and iref's drain follows V2 through the series mirror, so a plain cascode is not enough.
Xmnr kr ns vss vss sg13_lv_nmos w=1.65u l=4u ad=0.561p as=0.561p pd=3.98u ps=3.98u  $ 50 nA to the series mirror at 0.2 V of drain
Xmnk iref kg kr vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ short and wide, passes 50 nA on 0.1 V at ss_cold
Xmna kg kr vss vss sg13_lv_nmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds kr at its Vgs, 0.1 to 0.3 V
Xmpa kg gp v2 v2 sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ about 10 nA, from the core so that kr does not follow V2

* input device, sink and zero
Xm6 d r2top v2 v2 sg13_lv_pmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ subthreshold, |Vgs| near 0.38 V
Xm7 d ns s7 vss sg13_lv_nmos w=0.81u l=4u ad=0.275p as=0.275p pd=2.3u ps=2.3u  $ 30 nA, g_m6 about 0.8 uS
Xsw7 s7 gapb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ opens with gap so d keeps its charge
Xc1 v2 d cap_cmim w=51.6u l=51.6u  $ 4 pF, zero g_m6/C1 near 30 kHz
* V1 moves by 0.7 to 1.2 V when the input crosses the series limit, which is when M8 must take or
* shed the series current, so a share of that edge goes straight to node d.
Xcff d v1 cap_cmim w=20u l=20u  $ 0.6 pF, kicks d by about 0.1 V, the V_GS step of M8 from 2 to 33 uA

* slew path: node d follows a rise of the reference
* Loading the stored code over the safe one raises the reference by up to 0.2 V. M6 is then off,
* and M7's 30 nA alone would recharge C1, so V2 would climb at about 7.5 mV/us while M8 still took
* the series current. While a copy of M6 carries less than a quarter of M7's current, about 50 mV
* below the reference, this path sinks a 200th of M8's current from d, so that M8 gives up about
* a third of the series current and V2 climbs at 20 to 45 mV/us. It lets go 50 mV short of the
* reference, because the climb lifts r2top by up to 45 mV through the lag of gp and gc, and M7
* takes V2 the rest of the way. It is open at rest and in a gap, and draws nothing while d is
* held low at a start.
Xsl6 slew_sense r2top v2 v2 sg13_lv_pmos w=0.3u l=3u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ m6's W/L in a third of its area, a light load on r2top; narrower copies turned on at rest at ff
Xsla slew_sense ns vss vss sg13_lv_nmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ a quarter of m7
Xsli slew slew_sense v2 v2 sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, so the inverter draws 0.1 uA or less while slew_sense crosses mid-rail
Xsln slew slew_sense vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsls d slew slew_tail vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsl8 slew_tail d s8 vss sg13_lv_nmos w=0.3u l=3u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ a 200th of m8, on its source

* bypass device and gap switch
Xm8 byp d s8 vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u  $ 40 uA in weak to moderate inversion
Xsw8 s8 gapb vss vss sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.7u ps=40.7u  $ 25 Ohm
Xgi_p gapb gap v2 v2 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgi_n gapb gap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* node d hold until V2 nears its reference
Xmq q tap v2 v2 sg13_lv_pmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of m6 on the R2 tap, trips below V_ref
Xmqn q ns vss vss sg13_lv_nmos w=0.46u l=4u ad=0.156p as=0.156p pd=1.6u ps=1.6u  $ 17 nA

* hold gate, h = not (ref_ok and q)
* The q inputs are starved from the core, so the gate draws 45 nA or less with q at mid-rail.
* A dead core leaves them open, and ref_ok low then holds h high on its own device.
Xmha_p h ref_ok v2 v2 sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmhl_p hp gp v2 v2 sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 20 nA, 45 nA at ff_hot, small against kicks into gp
Xmhb_p h q hp v2 sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, current set by mhl_p
Xmha_n h ref_ok hn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmhb_n hn q hl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, current set by mhl_n
Xmhl_n hl ns vss vss sg13_lv_nmos w=0.6u l=1.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 40 nA, about 90 nA at ff_hot, so h falls within the rise of V2
Xmhold d h vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long, its leakage at ff 70 C adds to M7

.ends shunt
