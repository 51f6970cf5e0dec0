Design failures
===============

Each entry gives what was seen, its cause and the fix. The runs are schematic simulations at the
corner named, except where an entry says that they ran the drawn shunt's extracted netlist.

CTAT generator collapsed at ff, 70 C
   The untrimmed V2 rose by 125 mV from 27 to 70 C at ff. The CTAT generator's input device
   (W/L 2) needed only 52 mV of V_GS for its 25 nA there, so its drain sat at 65 mV, below
   saturation. The device is now 0.5/8 um and its follower 0.3/4 um, which keeps V_GS near 0.2 V
   and the drain above 0.3 V at every corner.

PTAT core near zero V_GS
   With 8/2 um core devices the core NMOS ran at 70 to 130 mV of V_GS, and the second device had a
   negative V_GS once its source rose by the PTAT drop, so the drop grew far faster than absolute
   temperature. The core devices are now 1/4 um units, at about 0.2 V.

Start-up pull-up fired again above regulation
   In the whole circuit V2 ran away to 1.6 V after a short glitch of the node d hold. The core's
   start-up pull-up had its gate on the top of R2, so once V2 rose about 0.45 V above that node it
   outran the pull-down, injected current into the core, raised R2's voltage and with it V_ref.
   The pull-up is now a long PMOS with its gate on vss (about 10 nA), and the pull-down is sized
   for 100 nA, which holds up to a V2 of about 3 V.

Start-up stalled with a dead reference at ss
   At ss and 27 C V2 sat at 0.44 V for about 100 us after the input step. With the pull-up gated
   from vss, the start-up detector was too weak at that V2 to pull its node high, so ref_ok read
   high with the core dead, the node d hold let go, and M6 (gate at zero) turned M8 fully on. The
   pull-up is gated from R2 again, which makes it strong while the core is dead, and the pull-down
   is now sized for 200 nA, so the pull-up outruns it only when V2 is about 0.5 V above R2's top.

Hold released above V_ref at ss
   With the hold released at three quarters of R2, at ss the release came at 1.34 V, above V_ref,
   and V2 overshot by 95 mV before M6 had charged node d. The tap now sits at 0.65 of the fixed
   part of R2, which releases the hold about 0.3 V below V_ref at every corner, and the overshoot
   from an empty rail at the mid code is 30 to 46 mV.

Reference current rose with V2
   The PTAT core had 18 %/V of supply sensitivity from DIBL in the second core device, whose drain
   followed V2. The series limit copies that current, so at 600 kOhm the series current rose with
   V2 faster than the load's conductance, and the loop opened at the bypass drain showed a
   right-half-plane pole. An NMOS cascode now holds the second device's drain near the first's,
   which brings the core to 2 %/V and iref to 4 %/V, and the CTAT weights were refitted for it.
   The right-half-plane pole at 600 kOhm remains (see signoff/pending).

Leakage lifted V2 at ff, 70 C
   At ff the untrimmed V2 rose by 44 mV from 27 to 70 C. The start-up injector and the node d hold
   switch, both minimum-length, leaked into the core and into node d there. Both are now long and
   narrow, and the rise is 22 mV.

Comparator offset from kickback through the target pin
   A fast tail gave a 15 mV systematic offset at tt, from gate charge drawn through the 1 kOhm of
   the vtarget pin during a decision. The tail is now a long 0.15/20 um device and the input pair
   16/6 um, which leaves about 0.2 mV.

Gap detector relaxed during a gap
   In the steps bench at tt the first cut of the series path let gap toggle every 0.1 to 0.3 us
   during an input gap: opening the switch stopped the current that released gap, and ngspice
   stopped with 'timestep too small' at V1. The repair is given under 'Gap released by V1 - V2
   during a gap' below.

Trim pins driven from mid-rail in the benches
   The first rig wrote the code bits as brace expressions inside behavioural sources, which ngspice
   substitutes as text without parentheses, so several kit inverters on the trim pins sat at
   mid-rail and drew 30 uA from V2. The expressions are now parenthesised. This was a bench fault,
   not a circuit one, and is kept here because it hid the shunt's real current.

Co-simulation time reversal
   With the bench clock and controls fed to the search logic through analog sources and bridges,
   ngspice stepped back across each clock edge and the Icarus co-simulation reported a time
   reversal at every one. The clock now comes from a digital oscillator and the controls from a
   digital source file, so only the comparator output crosses from analog to digital.

Gap released by V1 - V2 during a gap
   In the steps bench at tt, 50 uA into 60 kOhm, V1 held while V2 drooped in the first 5 us gap,
   so V1 - V2 grew with no input and released gap. Closing the switch shared V1's 10 pF into V2
   and pulled ``limited`` down, the edge path fired again, and gap asserted 24 times until
   ngspice stopped. Gap is now held in a latch on the well node, set by the replica or the edge
   path and released only when V1 rises about 50 mV above its value sampled at the first
   assertion. The steps bench counts the assertions (figure gap_edges_max).

Solver stops at gap edges
   With reltol 1e-4, runs stopped with 'timestep too small' at V1 about 50 ns after the input
   fell, and the first-cut circuit failed 2 of 8 such cases too. The cause in the device models
   was not isolated (gate current, impact ionisation, GIDL, the rhigh model and the cap_cmim
   series resistance were ruled out, and KLU, trtol, gmin and newtrunc did not help). The sense
   hysteresis loop was removed, since the latch now gives the hysteresis, and the benches that
   cross gap edges (steps, clamp, gap, gap_checks) run at reltol 1e-5. Either change alone
   did not suffice.

Long gap at 60 kOhm left the rail dead
   After a 50 us gap V2 was 0.1 V, iref had stopped and ``start_off`` had been pulled up, so
   nothing charged V2 on the input's return. On a release with V2 below about 0.55 V,
   ``start_off`` is now pulled low, and the return is a start-up.

Loaded mirror node fired gap early
   A 0.1 pF grounded hold capacitor on ``mirror`` made Xmo's current follow dV1/dt, so a rising
   V1 looked like a falling series current. The sample is now 55 fF behind small switches.

Held sample followed V1
   The gate of the release comparator's input device (0.6/8 um) coupled ``held`` to V1 with a
   ratio near 0.4, so the release threshold moved with the input. The device is now 0.3/4 um.

Gap stuck high at a step down to 5 uA, 600 kOhm
   The well floated below V1, the open series switch conducted, and V1 could not rise past the
   release threshold. A device now ties the well to V1 while gap is high.

Repeated assertion at a step down to 5 uA
   After a release the shunt still sank its old current, V2 fell about 0.04 V/us, and the edge
   path (a 5 nA trip at 5 uA) fired again as soon as it was unparked, 2 to 7 times a step. The
   set input is now armed only after 2 us without a request.

Hold gate crowbar current at 5 uA, ff_hot, code 63
   V2 stalled at 0.951 V with q at 0.417 V. The minimum-size NAND that q drives conducted
   through both stacks and drew 2.3 uA, which used up the input. Hysteresis alone could not
   help, because the stall comes before q crosses the threshold. The q inputs of the gate are
   now starved from the core to 45 nA or less, and the own current at code 63 is 0.94 uA at
   ff_hot.

Regenerative hysteresis on q stopped ngspice
   A second 17 nA sink switched by h snapped q cleanly, but at ff_hot, code 0, the bias run
   stopped with 'timestep too small' at V1 in the middle of the snap. The starved gate alone
   completes at every corner, so the hysteresis was taken out.

Series current rose with V2
   In weak inversion the lv NMOS devices lose 30 to 120 %/V of their current to the drain
   voltage. iref's drain follows V2 through the series mirror, so iref moved 45 %/V and the
   series current 15 uS, nine times the 600 kOhm load, and the loop gain was negative at DC. A
   regulated cascode on iref's sink and a PMOS cascode on mp5 and mpc3 bring the series output
   conductance to -0.12 to +0.15 uS.

Series limit fell with the cascode
   With the sink's drain held at 0.2 V instead of about 0.5 V, iref lost its drain-voltage boost
   and the limit fell from 36.1 to 29.0 uA at tt. The sink was widened from 1.39 to 1.65 um.

Cascode bias leg with a zero-current state
   The first bias sink of the PMOS cascode was gated from ns, which the cascode itself feeds, so
   at ss_cold and 5 uA the ns leg stayed off (ns near 30 mV) and V1 rose to 1.8 V. The sink is
   now gated from gn.

Stability DC point unresolved
   At 600 kOhm the loop leaves a residue of about 2.8 nA of the 20 uA current step, and at
   600 us the tail still drifted by 3 to 30 nA over its last 10 us, so the sign of the DC loop
   gain was a matter of chance (the ss_cold 5 uA run read 180 deg). The stability transients now
   run 200 us longer, and the measurement refuses a step whose residue still moves.

CTAT loop oscillated
   In the gap bench at ss_hot yc swung between 0.39 and 0.60 V at about 0.7 MHz with a growing
   amplitude, and mcas, whose gate was yc, carried the swing into the core and the top of R2.
   mcas is now biased from a diode (mcb) in the mn1 leg, and yc has a dominant-pole capacitor.

Pole capacitor to V2 turned the reference into positive feedback
   With 1.5 pF from yc to V2, V2 relaxed between 0.87 and 1.49 V at tt, 50 uA. Every V2 step
   moved yc and with it the CTAT current, so the top of R2 moved by about 2.5 times the step, and
   M6's sense turned around above the CTAT loop's bandwidth. The capacitor (0.5 pF) now goes to
   vss, and a device gated by ref_ok lifts yc during start-up. This departs from the plan, which
   asked for the capacitor to V2.

Dead core read as running at low V2
   At ss_hot V2 sat at 0.41 V for 35 us. The 0.15/20 um pull-up of x gave 1.1 nA, the leakage of
   the two 4/4 um pull-downs at 70 C, so x stayed low, ref_ok read high, the injector stayed off,
   and M6 with its gate at zero turned M8 on. The pull-up is now 0.3/5 um, and 75 fF from V2 to x
   keeps ref_ok low while the core is dead.

Process spread of the CTAT device
   The 0.5/8 um CTAT device spread its V_GS by 20 % of its 0 K value over the process corners.
   A 4/40 um device spreads 12 %, and the weights were refitted, which brought the untrimmed
   spread at 27 C from 271 to 153 mV.

Mismatch from the PTAT pair
   A DC study over 12 seeds at tt gave 30 mV of sigma on V_ref, 16.7 mV from mn1 and mn2 and
   17.2 mV from mp1 and mp2 after the refit raised the PTAT share. The core devices are now four
   times larger at the same W/L.

Solver stop before the ref_ok edge
   An intermediate shunt with a strong injector and a fast ref_ok inverter made the gap,
   regulation, startup and bias benches at tt stop near 21.65 us, just before ref_ok's edge. With
   a 1 ns step the same deck ran through. The ref_ok inverter is now a long 0.5/4 um pair with
   edges of about 0.25 us into the series start switch.

First r2top window took in the start-up overshoot
   The first r2top ripple window (the second half of each stair) included the start-up
   overshoot on the 5 uA stair and read 3.98 mV. The window is now the last third of each stair.

Clamp stability operating point lost after the repairs
   After the repairs the clamp_stability bench found no running reference at 8 of 10 runs,
   because its nodesets named the first cut's internal nets and levels, and the Newton iteration
   fell into the zero-current state. The nodesets now come from a settled transient of the
   repaired blocks at tt, moved with the rail and clamp levels of each process, and the bench
   tries the tt, ff_cold, ss and ff_hot levels in turn and keeps the first live operating point.
   The own_current and series_conductance benches stopped with 'timestep too small' at V1 at
   ff_hot and ff_cold, and run at reltol 1e-5 like the benches that cross gap edges.

Step response, attempt 1 (step_settle, step_peak)
   Change: gap held in a latch on the well node, released by V1 above its sampled value, the
   switch driver on the well. Before: every steps run stopped at the first gap. After: runs
   stopped in the solver at gap starts, and long gaps at 60 kOhm left the rail dead. No figure.

Step response, attempt 2
   Change: restart through the start-up current after a collapsed rail, reltol 1e-5, the well
   tied to V1 while gap is high, and the smaller sample devices. After: 13 of 20 runs gave
   figures, the step down to 5 uA asserted gap 2 to 7 times, three 600 kOhm runs never settled,
   and settle_us reached 82 us at ss_cold.

Step response, attempt 3
   Change: the set input armed only after 2 us without a request, and the sense hysteresis
   removed. After, on the first-cut shunt: 19 of 20 runs gave figures with one gap assertion per
   event, settle_us 31.8 to 82.7 us (nine runs over 60 us) and v2_peak_v up to 1.339 V (six runs
   over 1.30 V). After the merge with the repaired shunt, every run gives figures: settle_us
   38.7 to 78.1 us (three runs over 60 us, all at ss_cold) and v2_peak_v 1.232 to 1.372 V (five
   runs over 1.30 V). Every settle miss is the first step from an empty rail, bound by ref_ok
   rising 21 to 39 us after the step at ss_cold, and the peaks come from that start-up and from
   the step up from 5 uA at 600 kOhm. The rows stay open.

Drawn shunt: hold gate never released at ss
   The first drawn shunt ran every net from its devices to an M3 spine at the left edge, which
   gave the sensitive nets 100 to 190 fF of wiring each. In the steps bench at ss V2 stuck at
   2.27 V: the hold gate's output h, driven by 20 nA, never fell, so node d stayed held and M8
   never conducted. Each net's spine now lies near the median of its stubs, which brought x to
   18 fF, q to 31, h to 17, ns to 27, gp to 74 and d to 65 fF (extraction of that layout).

Drawn shunt: design rules
   The kit's DRC found three faults in the first layouts. NBL.a: the buried-layer square that
   each n-tap generates stuck out of the buried layer generated from a tight well, so the PMOS
   row's well now reaches 2.5 um past every tap. LU.a and LU.b: devices lay more than the allowed
   distance from a tap, so the MOS rows take a tap every 14 um and over the middle of any longer
   device. M2.d: single-via tracks were below the minimum area, so every track is at least
   0.6 um long. Folded devices first drew a contact head on each finger, whose poly heads lay
   0.17 um apart (Gat.b); the fingers now share one poly bar.

Drawn shunt: couplings between unit resistors slowed every transient
   The extracted netlist carries thousands of couplings of a few attofarads between the unit
   resistors' junctions, and with them the shunt_alone bench took 10.75 s instead of 4.1 s at tt
   (trim margin the same, 30.683 codes). layout/couplings.py moves each coupling under 0.5 fF to
   ground at both ends, sums the capacitors between the same two nets and leaves out the dummy
   devices whose every terminal is on vss, so every net keeps its whole capacitance.

Drawn shunt: LVS short from the PMOS cell's doubled strips
   The kit's PMOS cell draws each source and drain strip twice. Once folded devices took their
   strips in turn as source and drain, the doubled strips were taken as separate ones and the
   wiring shorted V2 to ref_ok and every other net of the PMOS channel; LVS reported the short.
   Strips and gate fingers are now taken once each.

Drawn shunt: a finger width moved V2
   Folding mp3 (7.71/4 um, R2's PTAT share) into two 3.855 um fingers moved V2 at code 0 by
   19 mV at tt and cut the trim margin of the shunt alone from 30.4 to 25.9 codes (shunt_alone
   bench at tt, extracted), since the kit's PMOS model changes with the width of a finger. The
   reference's current sources keep one finger each, as in the schematic.

Step response, attempt 4 (step_peak, on the drawn shunt)
   Change: the first drawn shunt with its extracted netlist in every bench. Before (schematic
   without wire loads, steps bench at tt): v2_peak_v 1.243 to 1.304 V, one run of four over
   1.30 V. After (extracted): 1.305 to 1.413 V, three runs over. After a 50 us gap at 600 kOhm
   the hold gate's nodes q and h, which carried 31 and 17 fF against a few fF on the schematic
   and took 4.4 fF of coupling each from gap and gapb, released node d about 1 us later, while
   the series path lifted V2 by 0.2 V/us. Second change: the hold gate's halves placed one above
   the other at the left end of the MOS rows beside mq and the hold device, its NMOS input and
   mqn drawn with their drains towards the PMOS row, M8 and its switch folded into 5 um fingers
   (NMOS row 21 um to 6 um high), and the gap nets' tracks set apart from the rest. q fell to
   8 fF and h to 10 fF; after (extracted, steps bench at tt): 1.291 to 1.371 V, two runs over
   1.30 V. The rest of the delay is the hold gate's current of 20 nA (45 nA at ff_hot) into h
   and the device it drives: in a run of the first 330 us of the 2 mA, 600 kOhm case on an
   intermediate layout, doubling the current of mhl_n lowered the peak from 1.363 to 1.332 V.
   The row stays open.

Steps run stopped in the solver with the extracted shunt
   In the first sign-off run with the extracted shunt, one steps run of twenty (ff_cold, 50 uA
   into 600 kOhm) stopped with 'timestep too small' at V1 at 609.4 us, 4.4 us after the step
   down to 5 uA, so the steps rows had no figure at all. The rail was live there: on the step
   down gap asserts once and opens M8's switch with node d held at its 28 uA level, and on the
   release M8 takes 29 uA from a 5 uA input, so V2 dips to 1.100 V (at 611 us) and V1 falls to
   the series path's drop-out at 1.16 V, where the solver failed. At reltol 1e-6 the run gets
   through (settle_us 57.2, v2_peak_v 1.331 V, steps bench at ff_cold, extracted), and the steps
   bench now runs at 1e-6. The dip after a step down to the lowest input is listed in the open
   items.

Step response, attempt 5 (step_peak, step_settle, on the drawn shunt)
   Debug runs of the first 260 us (start, 5 us and 50 us gaps at 2 mA into 600 kOhm, fixed code,
   extracted) found three causes. First, the hold let go only at V2 = 1.007 V at tt, because q
   trips about 0.95 V and h then fell for another 0.7 us while V2 rose at 0.17 V/us, so node d
   met V_ref 0.17 V short of M8's level; after a 50 us gap at 600 kOhm, V2 (0.76 to 0.86 V) lay
   below the trip, so the hold discharged d and the return repeated the start. Second, at
   ss_cold the series path stopped for 15 us after ref_ok rose: the split's gate node cascode,
   released from ground, rode up with `limited` on the 1 pF gate of Xms to 1.85 V, above V2,
   where Xpb is off and only Ib (about 12 nA) pulls it down; V2 fell from 1.18 to 1.10 V and
   the full series current then returned onto an unprepared M8 (1.33 V). Third, on a step up
   from the lowest input, M8 must move its V_GS by about 0.12 V (2 to 33 uA), and C1 gives d
   only the overshoot of V2 itself, since M6 adds 0.16 uA at most in the first microsecond.
   Changes: the tap moved from 87 to 72 units above the ladder (R2's fixed part unchanged), so
   the hold lets go near 0.9 V; mhl_n doubled to 0.6/1.5 um; a 2 pF cap_cmim on cascode; and a
   0.6 pF cap_cmim from V1 to node d (new shunt port v1), because V1 moves 0.7 to 1.2 V exactly
   when the input crosses the series limit. A 3 pF Xcb instead, which held mirror to V1, removed
   the current overshoot of the limit mirror but starved the start-up at 60 kOhm (settle 89 us
   at tt) and was dropped. Before (sign-off run of d875402): step_peak 1.296 to 1.492 V, 10 of
   20 runs met; step_settle 41.6 to 81.0 us, 16 of 20. After (steps bench at each corner, drawn
   shunt extracted, outside the sign-off run): step_peak 1.229 to 1.307 V, 17 of 19 met (ff_hot
   1.3003 V on the step up from 5 uA at 600 kOhm, ss_cold 1.307 V at the start with 2 mA into
   600 kOhm); step_settle 21.0 to 69.6 us, 18 of 19 met (ss_cold, 50 uA into 60 kOhm, ref_ok
   rising 38.9 us after the step). The gap droop at ss_hot fell from 50.9 to 43.1 mV, and the
   lowest margin at ss_cold went from 88.7 to 87.6 deg at 117.8 kHz. The rows stay open.

Steps run stopped in the solver with the feed-forward capacitor
   With the V1 to d capacitor, the steps run at ss_cold with 2 mA into 60 kOhm stopped with
   'timestep too small' at V1, 20.1 us into the start, which reproduced outside signoff. The
   default charge tolerance (1e-14 C) is larger than the charge on most nodes of the extracted
   shunt, so its error control was loose there. With chgtol = 1e-16 the run gets through, and
   so did a run with a 100 ns step limit. The first sign-off run of these changes then lost four
   stability runs (ff_hot, at 22.3 us) and the model bench's whole-circuit run (ss_cold, at
   32.6 us) the same way, so chgtol = 1e-16 is now set for every simulation of the configuration.

Power-up bench stopped by the co-simulation
   The power-up bench co-simulates trim_sar with its tag controller in Icarus from an empty rail.
   Icarus cannot step back, so every time ngspice rejects a time step after the logic has been
   advanced past it, the shim prints 'time reversal' as an error and the run is void. With the
   reset taken straight from an analog level at 0.9 V every run failed; with a reset pulse before
   the input step (so that the flops leave their unknown state with the rail empty), a
   synchroniser on the falling clock (so that the reset moves only at clock edges), the start
   and load outputs kept digital, a 50 ns step limit and chgtol = 1e-16, two of the four runs
   finish (ss_cold with 60 kOhm, ss_hot with 600 kOhm) and two still stop at the reset's release
   30 us into the start, where V2 is still rising. Delays of 1 ps instead of 1 ns in the
   synchroniser changed nothing. The two rows stay open with the figures of the runs that finish.

Second gap of a pair never latched
   The set input of the gap latch was armed only after about 2 us without a request, and `ready`
   was cleared while the latch was set, so a gap that started within about 2 us of the last
   return was never asserted. The replica of the series current now has a comparator of its own
   (Xmr2 against a copy of It) whose request sets the latch once `armed` has charged, which takes
   about 0.6 us of series current above twice the trip. The edge path keeps its 2 us of quiet
   time. Steps bench with two 5 us gaps 1.5 us apart at 50 uA into 600 kOhm (ss_hot, ff_hot,
   ff_cold) and 2 mA into 600 kOhm (ff_cold), schematic series path: both gaps asserted once, the
   second 1.7 to 3.6 us after its start, because the replica comparator decides slowly with no
   series current.

Gap chattered in a slow fall of the input
   With the replica request armed at once after a release, a fall of the input from 50 uA to
   zero over 200 us asserted gap five times at ff_hot: each assertion let the remaining 3 uA
   lift V1 by the 50 mV that releases the latch, and the request then set it again. The armed
   node now charges only while the series current is above twice the trip (a second replica,
   Xmr3, against a sink of 2.2 Ib), which a full return gives and a dying input does not. The
   debug runs of that change gave one assertion in the fall, but the sign-off run of d3fcf6e and
   the CI run of fb6ed77 gave 4 to 5 at 50 uA into 600 kOhm at every corner (see 'Gap chatter in
   a slow fall, attempt 1').

A doubled replica moved its trip
   A replica comparator of twice the width (Xmr2 at 1/1 um against 0.5/1 um) to decide faster
   tripped near 4.5 uA at ff_hot instead of about 3 uA, because the width of a narrow hv PMOS
   does not scale its current exactly, and the step down to 5 uA then asserted gap five times.
   The replica is an exact copy of Xmr again.

Fall to zero stopped the solver
   The fall to zero at ff_cold, 2 mA into 600 kOhm, stopped with 'timestep too small' at V1
   when the input passed about 1.8 uA, where V1 sits 20 mV above V2 and the gap detector's
   branches carry a few nA. A short deck of the fall reproduced it; with abstol 1e-13 (or a
   50 ns step limit) it runs through, with gap asserted once and V2 decaying. The steps bench
   runs at abstol 1e-13, which makes each run about 1.45 times longer.

Clamp pull-down too weak below threshold
   The first start pull-down had only a capacitor from V1 to its gate, so the bypass gate and the
   pull-down's gate both followed V1 at about 0.9 through their dividers, and at V1 of 0.6 to
   0.8 V the bypass device, four times wider, took 20 to 35 uA of a 50 uA start for about
   0.1 us. A 0.6 pF capacitor from the bypass gate to vss now holds the gate at 0.8 of V1
   against 0.95 for the enable, and the pull-down is 50/0.45 um (steps debug runs at the five
   corners, schematic clamp).

Clamp detector slowed by a resistor load
   The first stack detector was loaded by 19 MOhm of rhigh, whose distributed capacitance delayed
   the release of the pull-down by about 0.4 us, so V1 overshot to 2.99 V on a 50 uA start at
   ss_cold. A copy of the stack's NMOS (Xfs) loads it instead, and the release comes within about
   0.05 us.

Static pull-up of the clamp's enable lost the operating point
   A PMOS holding the enable at V1 until the stack conducted left Newton, starting with the
   detector's output at 0, with a clamp that could not conduct, and the clamp_stability
   operating point at ss_cold, 2 mA found no solution. The enable is now purely capacitive,
   lifted by the capacitor from V1 and emptied by Xed, which also draws no standing current.

Start cut before ref_ok by the limit mirror's early run
   Once Xbo ran the limit mirror from the start reference, Xpdet charged start_off while V2 was
   still below 0.2 V, where ref_bar cannot turn Xndis on, and at ss_cold, 50 uA into 60 kOhm the
   start was cut and V2 fell back. Xndb now sinks twice Xpdet's current while Xbo runs, so
   start_off rises only once the start is handed over.

Limit overshoot during a slow start
   At ss_cold, 2 mA into 600 kOhm, with the clamp still shedding the start, V1 rose at about
   0.04 V/us and the limit mirror lagged it: the series current reached 35.3 uA against a limit
   of 31.1 uA and V2 peaked at 1.326 V. A current that follows the rise of V1 (Xrd, Xcr, Xri)
   brought it to 31.0 uA and 1.304 V.

Series path with a zero-current state of its own
   With the iref cascode's gate fed from the limit mirror (which iref biases), the operating
   point of the whole circuit fell into a state with the series path off, V2 at zero and the
   clamp taking the input, at tt and 2 mA and at every start point at ss_cold; clamp_pm had no
   figure there. The gate is now fed from V1 through a long device on V2 (Xgp), which runs as
   soon as V1 leads V2, and the clamp_stability bench finds its operating point at every corner
   from its nodesets.

Gap replica blind after a gap at 60 kOhm
   A 5 us gap at 60 kOhm leaves V2 0.3 V low, while the 2 pF on cascode keeps that node where it
   was, so a pull-up copied from Ib through cascode stayed off and ``armed`` never charged: the
   second gap of the pair 1.5 us apart was missed at tt and ss_cold. ``armed`` is now pulled up
   by a long device gated from vss (steps debug run at tt, 50 uA into 60 kOhm: second gap
   asserted 1.2 us after its start).

Step response, attempt 6 (step_settle, step_peak, the start and gap rows)
   Change: the clamp's start pull-down, the start current handed over to the series path, the
   iref cascode's gate above V2, 6 pF from V1 to the limit mirror's gate, the gap latch's replica
   path, and a gap pair and a fall to zero in the steps bench. Before (sign-off run of cea1a58):
   step_settle 69.6 us at worst, step_peak 1.307 V at worst (ss_cold, 2 mA into 600 kOhm, first
   start) and 1.3003 V (ff_hot, step up from 5 uA). After: see the sign-off run named in the
   README. In the steps runs of the changed circuit, the clamp takes 2 to 6 % of a 50 uA start
   below 1.5 V, and the worst peaks move to the first start at ss_cold into 600 kOhm (1.324 V at
   2 mA, 1.333 V at 50 uA), because V2 now rises at about 0.075 V/us into a hold that lets go
   only near 0.95 V there, so node d reaches M8's level 0.1 V late.

Step response, attempt 7 (step_peak, a kick to node d, not taken)
   Change, on a branch: a copy of M6 against 1.5 times M7's current, with 0.3 pF from V2 to its
   drain, drives a 1:6 and a 1:12 mirror into node d through three switches (gapb, ref_ok, q),
   so that a rise of V2 above its reference kicks d while the hold is released and no gap is
   open; drawn, DRC and LVS clean. Before and after (steps bench, extracted, old clamp and series
   path): ff_hot, step up from 5 uA into 600 kOhm, 1.3003 to 1.2655 V; ss_cold, 2 mA into
   600 kOhm, first start, 1.307 to 1.324 V; tt, step up from 5 uA, 1.296 V with the kick. The
   kick starts only when V2 has risen 60 mV (ff_hot) to more than 150 mV (ss_cold) above its
   rest, because its sense node rests below the diode's conduction, so it does nothing at ss and
   tt. Not taken; the V1 to d capacitor stays.

Step response, attempt 8 (step_peak at the first start, hold released earlier, not taken)
   Change, as a schematic trial: the R2 tap moved from 72 to 47 units above the ladder, which
   lets the hold go about 0.1 V lower. Before and after (steps debug run to 150 us, 50 uA into
   600 kOhm, shunt as schematic): ss_cold peak 1.249 to 1.200 V, but ff_hot enters the window
   at 67 us instead of 42 us and ff_cold at 38 us instead of 16 us, because at the fast corners
   M8 needs only about 0.2 V on d and the early release turns it on before V2 reaches the
   window, after which M7's 30 nA takes tens of microseconds to pull d back. The head start that
   d needs runs from about 0.2 V (ff_hot) to 0.36 V (ss_cold), while a tap releases at a fixed
   fraction of V_R2. Not taken; the fix that follows from it is to hold d at a copy of M8's gate
   voltage at a small current instead of at ground, so that the release tracks M8's threshold.

Stability DC point unresolved at 2 mA into 600 kOhm
   With the clamp and series repairs the stability bench's DC step at 2 mA into 600 kOhm left a
   residue of the 20 uA current step of only 1.2e-10 to 5.1e-10 A, while its tail still moved by
   about 1.1e-10 A over the last 10 us (tt, ss_hot and ff_hot in the CI run of fb6ed77), so the
   measurement refused the sign of the DC loop gain and shunt_pm and shunt_ugf had no figure
   there. The residue lies below the solver's resolution at reltol 1e-4 (about 3.5 nA on the
   series current), so a longer step could not settle it. The shunt loop is now measured in AC at
   the operating point of the trimmed code, steered to the live state with the nodesets that the
   clamp_stability bench uses (benches/live_point.inc) and checked for a running reference and a
   conducting bypass device. At tt, 2 mA into 600 kOhm it gives 89.2 deg and 219 kHz, against
   89.5 deg and 228 kHz from the pulses at the neighbouring runs. At 5 uA no operating point
   stands: the series path does not limit, V1 sits 50 mV above V2 and Xgp leaves the cascode gate
   iref_gate holding only charge, so the operating point falls to V2 = 0.91 V with the start
   path on; that margin stays a pulse run (benches/stability_low.sp, make stability-low).

Co-simulation time reversal inside an accepted step
   At ss_cold the function bench stopped with 'time reversal (0.00046->0.0004599870996) in
   Icarus Shim VPI' on a rising clock edge of the search, and the power-up bench at the reset's
   release and in the search. trim_sar changes its outputs at the clock edge with no delay, and
   d_cosim gives them its default 1 ns delay: whenever an accepted analog step ran more than
   1 ns past the edge, d_cosim cut that step back to the edge, and a retry shorter still asked
   Icarus, which had already run to the edge, for an earlier time. The logic's outputs now leave
   200 ns after the edge (delay=200n, more than the 100 ns and 50 ns print steps that bound the
   time step), and the comparator's output and the reset level reach the logic through flops on
   a second clock a quarter period after the falling edge, so no analog crossing reaches
   Icarus. Runs: function at ss_cold with its eight mismatch samples, all nine finished (signoff
   sim of function at ss_cold on the working tree of this change); power_up at ss_cold and ss_hot
   at both loads, all four gave figures.

CTAT settling, attempt 1 (ctat_ready, pole capacitor on yc 0.5 to 0.3 pF, not taken)
   Failing case (reference_start at ss_cold and ff_hot with V1, the clamp current, the series
   start nodes and every reference node saved, scratch probe): at ss_cold the core's injector
   runs 6.6 us and ref_ok rises only at V2 = 0.69 V, and Xmsy has lifted yc to V2, 0.1 V above its
   final 0.58 V; at ff_hot ref_ok rises at V2 = 0.45 V and yc, 17 mV low, overshoots to 0.307 V
   (final 0.282 V) as xc comes up from 0.04 V. Meanwhile V2 rises at 0.07 V/us (ss_cold, the start
   path's 20 uA) to 0.115 V/us (ff_hot, the series limit), while the clamp takes the rest of the
   50 uA at V1's clamp level, so the 1.8 to 3 us that yc takes cost 0.12 to 0.35 V of V2. Change:
   Xcyc 0.5 to 0.3 pF. Before and after (reference_start, extracted shunt): ss_cold 0.813 to
   0.780 V, ff_hot 0.804 to 0.945 V; ctat_pm at ff_hot 64.5 to 50.2 deg. The lighter pole rings
   longer at ff_hot.

CTAT settling, attempt 2 (ctat_ready, 40 nA into yc, not taken)
   Change: Xmp4 1/4 to 2/4 um, 20 to 40 nA. Before and after: ss_cold 0.813 to 0.805 V, ff_hot
   0.804 to 0.668 V; ctat_pm at ff_hot 64.5 to 50.9 deg.

CTAT settling, attempt 3 (ctat_ready, 40 nA and a weaker lift, not taken)
   Change: attempt 2 with Xmsy 1/1 to 0.5/2 um. Before and after: ss_cold 0.813 to 0.803 V, ff_hot
   0.804 to 0.673 V, 0.67 to 0.76 V at the other corners. Not taken: the doubled current moves
   mc1's V_GS and with it the CTAT share that the R2 weights were fitted to; the regulation
   bench at the five corners moved V2 at ff_hot up by 13 mV and at ss_cold down by 7 mV (rows
   still met, 1.179 to 1.202 V), so the weights would need fitting again. ss_cold, where ref_ok
   itself rises at 0.69 V, stays 3 mV over in every attempt; what remains is a core that starts
   sooner at ss_cold or a start path that gives V2 less current until yc has settled, which the
   start_time row pulls against.

Gap chatter in a slow fall, attempt 1 (gap_assertions, not taken)
   Failing case (steps bench at ss_cold, tt and ff_hot, 50 uA into 600 kOhm, whole run, with V1,
   V2, the clamp current and the gap latch's nodes saved): each assertion comes at 2.4, 1.7, 1.1
   and 0.2 uA of input at ss_cold, 2.5 to 2.7 us apart. While gap is asserted the series switch
   is open, ``limited`` follows V1 up while ``cascode`` holds, so Xmr3's sense node
   ``high_sense`` goes high before the release (0.59 V at 1465.8 us, 1.28 V at 1466.0 us with
   ``latched`` still high). V1 rises 100 mV before ``release`` trips, and after the release V1's
   charge runs into V2 (13 uA at 1466.2 us, 2.0 uA at 1466.6 us). ``high_sense`` falls back on
   about 10 nA, so ``replica_high_bar`` stays low until 1466.9 us and ``armed`` charges from 0 to
   1.15 V between 1466.1 and 1466.6 us; the dying input (1.3 uA at 1468.0 us) then sets the latch
   again. A real return holds the series current at 30 to 40 uA for 2.2 us or more (the gap pair
   at ss_cold), against about 0.75 us for the false window. Change: a switch (hv PMOS 2/0.45 um,
   gate on ``latched``) in Xmr3's source, so that gap no longer charges ``high_sense``. Before
   and after: ss_cold 4 to 3 assertions, ff_hot 5 to 3; gaps_missed, fall_rebound, step_peak and
   step_settle unchanged; the pair at tt, 60 kOhm still asserted twice. At the release
   ``limited`` still stands about 190 mV high, so ``high_sense`` jumps within 0.1 us anyway. A
   slower ``armed`` cannot separate the cases alone: its pull-up charges about 3.5 times faster
   at ff_hot into 600 kOhm than at tt into 60 kOhm, while the windows differ by about 4.9 times.
   The next attempt arms only while the series path is at its limit (V1 leads ``limited`` by 0.55
   to 0.7 V in every full return, 0.01 to 0.04 V in the false window).

Start at 60 kOhm, attempts 1 to 3 (start_time, not taken)
   Failing case (steps bench at ss_cold, 50 uA into 60 kOhm, with 0 V probes in the start switch
   and the series switch of a scratch copy, and V1, V2, the clamp current and the start path's
   nodes saved): from 1.5 to 9 us the start path alone gives about 17 uA while Xbo (0.43 uA at
   most) slews Xcb's 6 pF down by about 0.75 V before Xmo conducts; from 10 to 17.5 us the
   boosted mirror carries about 19 uA, the hand-over's bound of about 10.3 times the start
   reference; after ref_ok (17.5 us, V2 at 0.60 V) the series current creeps from 21 to 31 uA
   with a time constant of about 7 us set by Xcb and Xmo's gate against Xmd, and V2 crosses
   1.15 V at about 33.5 us; the shunt's catch, which lets go near V2 = 0.9 V, then lets V2
   overshoot to 1.267 V. At ff_hot the series path reaches its limit early and M8 catches V2 at
   about 1.04 V, after which V2 creeps at (M7 - M6)/C1 into the window at about 33 us, a shunt
   mechanism. Changes, each against the same bound of start and series current (3 Iref plus 0.8
   of the limit, at or below the larger of 11 Iref and 1.1 times the limit): (1) Xrep a fifteenth
   of Xmo, Xpst 3 times instead of 10 times, Xbp and Xbo doubled; (2) as (1) with Xbp twice Xpsd
   and Xbo equal to Xbd; (3) as (2) with Xndb 24 um in two fingers. Before and after at ss_cold,
   50 uA into 60 kOhm: 41.7 to 44.2 us (1), 39.4 us (2), 32.1 us (3). In (1) and (2) Xndb lost to
   Xpdet and start_off rose before ref_ok. In (3) the first start into 600 kOhm peaked at
   1.351 V against 1.332 V. Not taken. What remains is the hand-over's time constant, which only
   a smaller Xcb would shorten (3 pF raised the ff_hot step peak, attempt 6), and the shunt's
   catch at both ss_cold and ff_hot.

Gap chatter in a slow fall, attempt 2 (gap_assertions, taken)
   Change: ``armed`` charges only through a further switch (Xarp3) that is on while V1 leads
   ``limited`` by a threshold: Xal1 (hv PMOS 2/0.45 um, gate on ``limited``, source on V1)
   against an Ib sink drives an inverter on V2 (Xalp, Xaln). A full return saturates Xmo with V1
   0.4 V or more above ``limited``; in the false window after a release V1 leads it by 10 to
   40 mV. A first cut with Xal1 at 0.5/1 um did not turn on at ff_hot, where the clamp level is
   lowest, and the second gap of the pair was missed there. Before and after (steps bench, drawn
   shunt extracted, on this change): gap_edges_max at 50 uA into 600 kOhm 4 to 1 (ss_cold), 5 to
   1 (ff_hot), and 1 at tt, ss_hot and ff_cold; 1 at tt and ff_hot into 60 kOhm and at ss_cold,
   2 mA into 600 kOhm and ff_hot, 2 mA into 60 kOhm; gaps_missed 0 and gap_edges_elsewhere 0 in
   every one of those eight runs; step_peak, step_settle and fall_rebound unchanged where a run
   before the change exists; bias_current 1.161 to 1.171 uA at tt.

Drawn series path: second gap of a pair missed at ss_cold (gaps_missed)
   With the series path drawn and extracted, the steps bench at ss_cold, 50 uA into 600 kOhm,
   missed the second of two 5 us gaps 1.5 us apart, which the schematic latched 2.8 us after its
   start (extracted: 1.7 us at tt with the schematic against 4.5 us drawn). Failing case, a short
   copy of the steps bench with the gap pair alone and V1, V2, the clamp current and the gap
   latch's nodes saved: ``armed`` stands at 1.19 V through the second gap, so the replica path is
   armed, but ``quiet_sense`` falls from 1.33 V at the gap's start to only 1.12 V 0.7 us later and
   0.86 V at its end, and ``replica_low`` never rises; the edge path is still in its quiet time
   after the first return. The drawn replica sense nodes carry 20 to 23 fF and ``armed`` 19 fF,
   against 2 fF each in the schematic's estimate. Attempt 1, Xcar 25 to 14 fF (3 by 3 um; 2 by
   2 um shorted its plate to vss in the drawing): ss_cold still missed the gap into 600 kOhm and
   missed it into 60 kOhm too. Attempt 2, three copies of Xmr2 against three of Xnie2, the trip
   kept: ``quiet_sense`` fell no faster (1.33 to 1.00 V in 3 us), ss_cold into 600 kOhm still
   missed it, into 60 kOhm it was caught, and the ff_hot start into 600 kOhm slowed from 23 to
   46 us. Neither is taken. The swing is not set by the sink current alone: ``limited`` and
   ``cascode`` (131 and 99 fF drawn) move slowly in the gap and keep Xmr2 conducting, so the fix
   lies in the replica's placement and in the drive of those nodes.

Drawn clamp: the stack detector's node loaded by the enable device
   In the first drawing of the clamp, Xed was drawn gate up, so node f ran past the 50 um Xen
   and carried 11.2 fF. V1 on the clamp's own 2 mA edge then rose 94 mV higher than with the
   schematic at tt (2.280 against 2.186 V, clamp alone), because f, which releases the start
   pull-down, rose later. Removing the extracted capacitors one net at a time pointed to f. Xed
   is now drawn drain up, so f stays in one channel (4.0 fF), and the peak is 2.218 V at tt.

Drawn series path: gap latch released inside long gaps
   In the first drawing of the series path, the latch let go about 8 us into every long gap:
   about 20 fF of coupling from mirror, held and start_off pulled the sampled sink_gate 80 mV
   low. The quiet nets' tracks now lie at the far edge of each channel from the fast ones, with a
   supply or spare track between, their spines keep four grid places free on each side, and the
   latch's small capacitors sit beside the logic row.

Power-up from an empty rail settled late after the reload (power_up_settle)
   Failing case: power-up bench, all four blocks extracted, the reset released one sampling
   period after V2 reaches 0.9 V: 5 of 20 runs over 60 us, the worst 66.0 us at ff_hot, 2 mA into
   600 kOhm, and 60.5 to 63.0 us at ff_cold and ff_hot into 60 kOhm. A copy of that run with V1,
   the clamp current, the series start nodes, M8's current, node d, r2top, the tap, q and h saved
   shows three parts: V2 reaches 0.9 V 21 us after the step (it waits at 0.36 V from 5 to 12 us,
   while the V1 edge holds d at 0.44 V through the V1 to d capacitor and M8 takes 30 uA, until
   ref_ok powers the hold); the code is on the pins 25 us later; and r2top then rises from 0.70 to
   0.87 V within 4 us, but V2 climbs from 1.013 V at 7.5 mV/us while d stays at 0.237 V and M8
   keeps 34 to 36 uA, because only M7's 30 nA recharges C1. The climb is the cause that the shunt
   can mend; the safe code and the reset path are the tag's.
   Fix: a slew path in the shunt. A copy of M6 against a quarter of M7's current senses V2 about
   50 mV below its reference, and a switch then lets a copy of M8 at a 200th of its size sink from
   d, so that M8 gives up part of the series current while V2 climbs. Trials on the way, each on
   the extracted shunt at ff_hot, 2 mA into 600 kOhm unless named: a tenth of M8's current took
   V2 to 1.32 V, a 200th to 1.256 V and a 500th to 1.26 V with the path letting go 25 mV short of
   the reference, because the climb lifts r2top by 30 to 45 mV through the lag of gp and gc;
   the path now lets go 50 mV short. A copy of M6 0.15 um wide turned the path on at rest at ff
   (code 46 became 36). Drawn among the reference's devices, the path added wiring to gp and r2top
   and raised the first start's peak at ss_cold, 50 uA into 600 kOhm, from 1.332 to 1.341 V; a
   sensitivity run with 10 fF more on gp alone raised it by 7.5 mV. The path is now drawn at the
   right end of both MOS rows, which left gp within 0.6 fF of its old wiring, and still raised
   the peak to 1.3375 V, so the R2 tap moved down by three units (R2a 62 to 65, R2b 72 to 69), which
   lets the hold go about 15 mV earlier. At the fast corners the early release would have left M8
   on below the window (step response, attempt 8); the slew path now pulls d back there. With a
   500th the tap move cost the start into 60 kOhm at ss_hot 0.8 us (30.36 us against 30 us), and
   a 200th gave it back (29.48 us, scratch run of the start).
   Result in the CI run of d13cc66: power_up_settle met in all 20 runs, 51.18 us at worst (tt,
   2 mA into 60 kOhm) and 50.92 us at ff_hot; the ss_cold peaks fell to 1.3245 V (step_peak) and
   1.3314 V (power_up_peak), still over 1.30 V; start_time at ff_hot is now met (20.06 us).

CI run over its time limit
   The clean-clone CI run of 2a2ea49 did not finish within the CI's two hours: the power-up bench
   had added 20 runs, each with a probe that ran the trim prologue (three 200 us starts from an
   empty rail), on a machine where a steps run took about twice as long as in the run of 12869eb.
   Fix: the trim prologue runs as one transient that moves the code by altering the trim pins' bit
   sources (half its time; the same codes and voltages to a microvolt at tt, ss and ff), and the
   whole-circuit sign-off uses KLU (15 to 30 % less time in scratch pairs with the same figures).
   The clean-clone run of d13cc66 took 96.2 minutes, still over the 40-minute budget (open item
   ci_time).

CI run failed on the project's machine with no failed item in sight
   The project's CI of adc4a7f stopped in make signoff (exit 2 after 4831 s), and the last lines
   of its log held only the pending list, so the failed check was not seen. A clean-clone run of
   the same commit here passed with the same figures in every run folder (78.2 minutes); the
   stability, clamp_stability, power_up and power_cycle benches also gave the same rows with the C
   library's FMA and AVX2 paths turned off (GLIBC_TUNABLES). The next clean-clone run here, of
   728b5ae, failed in the faults of signoff/series.toml: the build of one planted fault stopped in
   the kit's PCell library with FileNotFoundError on /tmp/bondpad_code_pre.py. That library writes
   each preprocessed PCell module under one name in the temporary folder and removes it after
   loading, and signoff builds the faults side by side, so two drawings removed each other's
   file; three copies drawing the series path at once failed 2 times in 18. The whole circuit's
   two faults with a layout build had started in the same second in every run since the series
   fault was added, which makes this the likely failure of adc4a7f; its log cannot show it.
   Found on the way: with KLU, which has no absolute pivot tolerance, the gmin stepping of the
   stability benches' operating points reported 21 singular matrices, where Sparse reported none;
   with KLU the shunt loop at tt, 50 uA into 600 kOhm, crossed unity at 192.7 kHz, or at 217.4 kHz
   with the C library's FMA paths off, and Sparse gives 217.4 kHz with either.
   Fix: layout/draw.py loads the kit's PCells with a temporary folder of its own (30 of 30
   drawings started three at a time passed; a unit test starts four at once); the signoff target
   prints every failed check or item not on the pending list, and the verdicts, after the pending
   list; the two stability benches use Sparse (the same worst figures of their rows, no singular
   matrix, though the shunt loop's worst at ss_cold moved from 105 to 80.05 kHz); the series fault
   runs against the series path's own limit row, in seconds, instead of rerunning the model bench
   at every corner.
   Result: the clean-clone run of 5d026fa passed in 70.6 minutes, with the whole circuit's faults
   in 29 s (550 s before).

Drawn clamp and comparator: N+ Activ out of a substrate tie's latch-up reach
   LU.b bounds the space from any part of N+ Activ in the substrate to a substrate tie at 20 um.
   The MOS rows had 1 um square taps at their foot, which reach only the lower 20 um of a tall
   device: the top of the clamp's 50 um Xen lay 49.14 um from a tie, and the middle units of the
   comparator's 16 um NMOS latch row 23.59 um (layout/tap_reach.py on the drawings of 12869a9).
   The kit's rule deck flags only an Activ shape with no tie within 20 um of any of its parts, so
   its DRC passed both.
   Fix: a row of devices taller than 14 um (TAP_SPAN) has taps as tall as its tallest device, in
   the helpers' MOS rows and the comparator's matched rows; make taps (in make test) measures the
   farthest part of every drawn block's N+ Activ in the substrate from a substrate tie, and of its
   P+ Activ in an N-well from a well tie, and fails a block over 20 um.
   Result: 8.24 um in the clamp and 18.20 um in the comparator; the shunt (19.88 um) and the
   series path (10.20 um) are drawn as before (the same GDS). In the clean-clone run of 4fa2a8c
   all four blocks passed DRC, LVS and their planted faults, their own rows gave the figures of
   the run before, and every row of the whole circuit kept its verdict (start_clamp_share at
   ss_hot moved from 17.01 to 17.05 %, the other figures by 0.001 mV or less).
