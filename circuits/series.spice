* PARCEL series path
.subckt series v1 v2 iref ref_ok gap vss

* limit mirror
Xmd mirror mirror v1 v1 sg13_hv_pmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ 50 nA, long for Xmo density
Xmc mirror iref_gate iref vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ keeps iref just below V2
Xmo limited mirror v1 v1 sg13_hv_pmos w=253u l=1u ng=11 ad=86.02p as=86.02p pd=513.5u ps=513.5u  $ 35 uA at Xmd density
Xcb v1 mirror cap_cmim w=62u l=62u  $ 6 pF, holds mirror within 10 mV of a rising V1 against Xmo's grounded gate charge; Xbo pulls it down at a start

* follow a rising V1
* While V1 ramps, Xmd alone must charge the grounded part of mirror (Xmo's drain overlap, the
* held sample), so mirror lags and Xmo passes over its limit. Xrd carries the current of Xcr,
* which follows the ramp, and Xri hands three times that to mirror.
Xrd ramp ramp v1 v1 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xcr ramp vss cap_cmim w=9u l=9u  $ 0.12 pF
Xri mirror ramp v1 v1 sg13_hv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ three times Xrd

* cascode gate of iref a Vgs above V2
* The gate is fed from V1 through a long device on V2, not from the mirror: fed from the mirror,
* which iref biases, the series path had a zero-current state of its own that the operating point
* fell into. At a low input V1 sits near V2, and the gate falls back to V2 as in the first cut.
Xgp iref_gate v2 v1 v1 sg13_hv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 5 to 30 nA once V1 leads V2 by 1 V, far more in a start
Xgd iref_gate iref_gate v2 vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as Xmc, so iref sits just below V2

* bias from the mirror
Xpc bias_ref mirror v1 v1 sg13_hv_pmos w=0.6u l=8u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ about 12 nA
Xnb0 bias_ref bias_ref vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ reference diode
Xnib cascode bias_ref vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ Ib for Xpb
Xpb cascode cascode v2 v2 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same as Xmr, replica offset is Ib
Xnsg cascode ref_bar vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ opens the split until ref_ok
Xccas cascode vss cap_cmim w=36.5u l=36.5u  $ 2 pF, three times the gate of Xms, so the main path's rise at ref_ok cannot lift cascode above V2
Xpcp bias_high cascode v2 v2 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ Ib copy fed from V2
Xnb2 bias_high bias_high bias_low vss sg13_hv_nmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ gate bias of Xncg
Xnb1 bias_low bias_high vss vss sg13_hv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak, sets bias_low near 0.1 V

* split and switch
Xms switched cascode limited limited sg13_hv_pmos w=200u l=1u ng=10 ad=68p as=68p pd=406.8u ps=406.8u  $ 400 times Xmr, 0.12 V at 35 uA; own well, so limited cannot leak into a collapsed V2
Xmr sense cascode limited limited sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ replica, same well as Xms
Xmsw v2 switch_gate switched well sg13_hv_pmos w=20u l=0.45u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u  $ 30 mV at 35 uA

* well switch
Xpwa well v2 v1 well sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ well to V1 when V1 is higher
Xpwb well v1 v2 well sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ well to V2 in a gap
Xcw well vss cap_cmim w=18u l=18u  $ 0.5 pF, supplies the switch driver while the well floats
Xpwl well latched_bar v1 well sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ well to V1 in a gap, so the switch gate is not below V1

* threshold and edge
Xnie edge bias_ref vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ It, about 1.6 Ib
Xncg sense bias_high edge vss sg13_hv_nmos w=2.1u l=1u ad=0.714p as=0.714p pd=4.88u ps=4.88u  $ common gate, 1.4 times Xnb2
Xcx limited edge cap_cmim w=23.1u l=23.1u  $ 0.8 pF, moves only when Xmo is in triode
Xncl edge edge vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ caps the upward swing of edge
Xnrs edge ref_bar bias_low vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parks edge during start-up
Xnrg edge latched bias_low vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parks edge while gap is high

* gap request
Xi1p gap_early sense v2 v2 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sense rises above V2, hv
Xi1n gap_early sense vss vss sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small gate load on sense

* replica request without the edge path
* A second replica against a copy of It sees only the series current. Its request may set the
* latch once armed, which needs only about 0.5 us of a series current above twice the trip.
Xmr2 quiet_sense cascode limited limited sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of Xmr, same trip
Xnie2 quiet_sense bias_ref vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy of Xnie
Xi2p replica_low quiet_sense v2 v2 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as Xi1p
Xi2n replica_low quiet_sense vss vss sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as Xi1n

* series current well above the trip
* Xmr carries about Ib with no series current, so a sink of 2 It - Ib trips at twice the series
* current of Xnie2's.
Xmr3 high_sense cascode limited limited sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of Xmr
Xnie3 high_sense bias_ref vss vss sg13_hv_nmos w=2.75u l=2u ad=0.935p as=0.935p pd=5.9u ps=5.9u  $ 2.2 Ib against 1.6 Ib of Xnie
Xi5p replica_high_bar high_sense v2 v2 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as Xi1p
Xi5n replica_high_bar high_sense vss vss sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as Xi1n

* gap latch on the well
Xlp1 latched latched_bar well well sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak, set and reset overpower it
Xln1 latched latched_bar vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds latched low against leakage
Xlp2 latched_bar latched well well sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as Xlp1
Xln2 latched_bar latched vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as Xln1
Xcup well latched_bar cap_cmim w=4u l=4u  $ 25 fF, powers up without a gap
Xcdn latched vss cap_cmim w=4u l=4u  $ 25 fF, holds latched low as the well rises
Xset1 latched_bar gap_early set_mid vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wide, its gate sees only V2
Xset2 set_mid ready vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as Xset1
Xset3 latched_bar replica_low replica_mid vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as Xset1
Xset4 replica_mid armed vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as Xset2
Xrst latched release vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wide, release rises slowly
Xclr latched ref_bar vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ no gap while ref_ok is low

* set enable once the request has been quiet for about 2 us
* After a release the switch pulls limited down and the shunt still sinks its old current, so
* the request can stay up for several microseconds with no gap. ready charges only while the
* request is low and bleeds away while it is high, so such a request is never latched.
Xrdp1 ready_supply ref_bar v2 v2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ off while cascode is grounded at start-up
Xrdp2 ready_quiet cascode ready_supply v2 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ Ib
Xrdp3 ready gap_early ready_quiet v2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, small
Xrdn1 ready ref_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ clears ready in a few ns
Xrdn2 ready latched vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as Xrdn1
Xrbl ready gap_early ready_bleed vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, small
Xrbs ready_bleed bias_ref vss vss sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half Ib, slower than a set
Xcrd ready vss cap_cmim w=7u l=7u  $ 75 fF, about 2 us to the set threshold

* replica set enable after about 0.5 us above twice the trip
* A second gap 1.5 us after a full return is latched by the replica.
* The pull-up is a long device on vss, not an Ib copy from cascode: after a gap at 60 kOhm, V2
* returns 0.3 V low while Xccas still holds cascode, and an Ib copy would stay off for tens of us.
Xarp1 armed_quiet vss ready_supply v2 sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about 40 nA at 1.0 V of V2
Xarp2 armed_limit replica_high_bar armed_quiet v2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, small
Xarp3 armed at_limit_bar armed_limit v2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, small

* arm only at the series limit
* After a release in a slow fall, V1 empties into V2 through the closed switch, so the replica reads
* a return for about 0.75 us with V1 only 10 to 40 mV above limited. A full return saturates Xmo,
* with V1 0.4 V or more above limited.
Xal1 at_limit limited v1 v1 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wide and short, so 0.3 V of lead beats the Ib sink at ff_hot
Xal2 at_limit bias_ref vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ Ib sink
Xalp at_limit_bar at_limit v2 v2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ inverter on V2, input up to V1
Xaln at_limit_bar at_limit vss vss sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xarn1 armed ref_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ clears armed in a few ns
Xarn2 armed latched vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as Xarn1
Xarbl armed replica_low armed_bleed vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, small
Xarbs armed_bleed bias_ref vss vss sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half Ib, as Xrbs
Xcar armed vss cap_cmim w=4u l=4u  $ 25 fF

* input return
* The latch is released when V1 rises about 50 mV above its value at the first assertion, never
* by V1 - V2. held keeps mirror, and sink_gate keeps bias_ref, from that moment, so the release
* still works after the reference has died in a long gap.
Xshn held latched_bar mirror vss sg13_hv_nmos w=0.3u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small, its charge cancels that of Xshp
Xshp held latched mirror well sg13_hv_pmos w=0.3u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as Xshn
Xch held vss cap_cmim w=6u l=6u  $ 55 fF, ten times the gate of Xrc and a twentieth of what holds mirror to V1
Xskn sink_gate latched_bar bias_ref vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bias_ref is near ground, one switch will do
Xck sink_gate vss cap_cmim w=4.5u l=4.5u  $ 31 fF, keeps the sink after iref dies in a long gap
Xrc return_drain held v1 v1 sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ Xpc density, 10 nA at the held V1; small gate, so held does not follow V1
Xcen release latched_bar return_drain v1 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable, no current outside a gap
Xrk release sink_gate vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ three times Xnb0, trips 50 mV up

* collapsed rail restarts through the start-up current
* A gap that takes V2 below an hv threshold also stops the reference, and iref with it. The
* return from such a gap is treated as a start-up: on release, start_off is pulled low.
Xcpa collapsed_pull latched_bar v1 v1 sg13_hv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ about 20 nA, in a gap only
Xcpb collapsed latched_bar collapsed_pull v1 sg13_hv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as Xcpa
Xcn collapsed v2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ trips near 0.55 V of V2
Xsda start_off collapsed start_pull vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ outruns Xpdet
Xsdb start_pull latched_bar vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ after the release only

* switch driver from the well
Xi4p switch_gate latched_bar well well sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ opens Xmsw in a few ns
Xi4n switch_gate latched_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ closing may be slower

* gap port on V2
Xi3p gap latched_bar v2 v2 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ port driver, steps down from the well
Xi3n gap latched_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as Xi4n

* start-up enable
Xirp ref_bar ref_ok v2 v2 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ref_ok inverter
Xirn ref_bar ref_ok vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpdet start_off mirror v1 v1 sg13_hv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ pulls start_off to V1 once iref runs
Xndis start_off ref_bar vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds start-up on until ref_ok
Xcd start_off vss cap_cmim w=11.5u l=11.5u  $ 0.2 pF, keeps start_off low while V1 rises
Xndb start_off boost_ref vss vss sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=17.36u ps=17.36u  $ twice Xpdet while Xbo runs the mirror, so the start ends only once it is handed over

* start-up current
Xpsu start_supply start_off v1 v1 sg13_hv_pmos w=5u l=0.45u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ supply switch, no current when off
Xrs1 start_supply start_loop vss rhigh w=0.5u l=170u  $ about 0.5 MOhm
Xns1 start_loop start_source vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ Vgs across Xrs2
Xns2 start_gate start_loop start_source vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ follower, 2 uA
Xrs2 start_source vss vss rhigh w=0.5u l=85u  $ 250 kOhm, Vgs/R about 2 uA
Xnso start_loop start_off vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ stops Xns2 with the supply, so Xrep has nothing to feed
Xpsd start_gate start_gate start_supply v1 sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror input
Xpst start_out start_gate start_supply v1 sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u  $ 10 times, about 20 uA
Xpsw v2 ref_ok start_out well sg13_hv_pmos w=40u l=0.45u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u  $ blocks V2 in a gap

* hand-over to the series path
* Xrep takes an eleventh of the series limit out of the 2 uA reference, so the start current is
* 10 (2 uA - limit/11) and the sum of both stays at or below the larger of 22 uA and the limit.
* Xbo pulls mirror down with a quarter of what is left, which runs the limit mirror at about
* 20 uA before iref does and hands the start over within a few microseconds.
Xrep start_gate mirror v1 v1 sg13_hv_pmos w=23u l=1u ad=7.82p as=7.82p pd=46.68u ps=46.68u  $ one finger of Xmo
Xbp boost_ref start_gate start_supply v1 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ a quarter of Xpsd
Xbd boost_ref boost_ref vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xbo mirror boost_ref vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ up to 0.5 uA, none once Xrep takes the reference

.ends series
