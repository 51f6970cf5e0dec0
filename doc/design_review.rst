Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of
cases was raised later by reading the plan and the specification. Each finding is listed with the
failing case, its severity, the fix, and the test or run that covers it. Runs outside CI are make
targets, and their recorded results are in ``doc/review_runs.rst``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A PTAT drop plus one subthreshold V_GS has zero TC near 0.7 V, so V2 trimmed at 27 C
       drifts by +1.3 to +1.9 mV/K.
     - Serious
     - R2 carries the PTAT current plus a CTAT share (V_GS of a long device over rppd), with
       weights fitted to a sweep at -20, 27 and 70 C.
     - ``make reference`` (mid code at five corners and three temperatures); the regulation
       bench trimmed at 27 C and measured at every corner (rows v2_trimmed_low and
       v2_trimmed_high).
   * - DR2
     - The search compares V2 before it settles, so a wrong bit costs up to 11 mV.
     - Serious
     - Three clocks a bit; the comparator fires 2.5 clocks (50 us) after the code moves.
     - ``make code-step`` (+8 LSB step, V2 read 10, 30 and 55 us later); ``make vtarget-sweep``
       (target over +/-100 mV at 50 kHz and 5 kHz, codes compared); the function bench (rows
       function_typical, function_corners, residual).
   * - DR3
     - A 0.2 uA starved gate cannot catch a 2 mA edge, so V1 runs past 3 V.
     - Serious
     - A 3 pF cap_cmim from V1 to the bypass gate turns the bypass on with the edge.
     - Clamp bench from an empty rail, from 5 uA and after a 5 us gap (row v1_clamp); V1 peak
       of the steps bench (recorded figure v1_peak_v).
   * - DR4
     - The clamp loop has no compensation, so its margin is near 0 deg.
     - Serious
     - The same capacitor compensates the loop.
     - clamp_stability bench, Tian injection at the clamp's byp (row clamp_pm).
   * - DR5
     - Releasing the node d hold on ref_ok lets V2 overshoot 1.30 V at the fast corners.
     - Serious
     - The PTAT core has its own start-up; the hold is released when V2 passes a level set by a
       tap of R2 (about 0.25 V below V_ref), so C1 carries node d up with V2.
     - Steps bench from an empty rail at every corner (rows step_settle and step_peak); the
       startup bench records when ref_ok rises (figure ref_ok_us).
   * - DR6
     - The gap detector never fires, because V1 tracks V2 from above.
     - Serious
     - gap comes from a replica of the series current and a capacitive edge path from V1; it
       opens a switch in M8's source and in M7's source, so node d keeps its charge.
     - Gap bench at ss_hot for 50 uA and 2 mA with the bypass charge and gap delay reported (row
       gap_droop); ``make gap-checks`` for gap low at 5 uA into 600 kOhm and 30 uA into 60 kOhm
       at ff_hot and ss_cold (recorded in the review runs).
   * - DR7
     - A full search before every trimmed bench needs about 490 transients.
     - Serious
     - The code is found by one settled run at the mid code and checked by one more run
       (``benches/trim.inc``); only the function bench runs the real search.
     - CPU time of each bench in a full CI run, recorded in the README.
   * - DR8
     - A PTAT series limit spreads 27 to 44 uA.
     - Minor
     - The limit takes the weighted current of R2 (iref).
     - Stability bench at 60 kOhm, ss_cold (row shunt_ugf).
   * - DR9
     - The own-current table left out the clamp inverter.
     - Minor
     - Table corrected.
     - Bias bench with each branch printed (row bias_current).
   * - DR10
     - The margin at 5 uA into 600 kOhm has no row.
     - Minor
     - Recorded.
     - ``make stability-low`` (figures pm_low_deg and ugf_low_khz), recorded in the review
       runs.
   * - DR11
     - A Tian operating point can sit in the zero-current state.
     - Minor
     - Both loops are measured in AC at an operating point steered with .nodeset to the live
       state (the margin at 5 uA from pulses on a rail brought up from empty); each bench fails
       unless the reference runs and the bypass device conducts.
     - stability and clamp_stability benches.
   * - DR12
     - The trim code in flops on V2 is lost when the rail collapses.
     - Minor
     - The code is stored by the tag and loaded through trim_sar's load input at every
       power-up; the benches drive the trim pins through kit inverters on V2.
     - Rig of every trimmed bench (``benches/code_pins.inc``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A drop from 2 mA to 50 uA fires the edge path of the gap detector, M8 opens, and V2
       passes 1.30 V within a microsecond.
     - Serious
     - The edge path may assert gap only while V1 is within about 0.3 V of V2. The repaired
       latch arms its set input only after 2 us without a request (C1).
     - Steps bench: 2 mA to 50 uA and to the lowest input, and back (rows step_settle and
       step_peak, figure gap_edges_max).
   * - 2
     - M7 discharges node d during a gap of about 20 us, so V2 overshoots when the input
       returns.
     - Serious
     - M7 has a series switch opened by gap, like M8.
     - Steps bench: 10, 20 and 30 us gaps at both loads.
   * - 3
     - trim_sar's reset, stored-code and hold rules conflict, and a stored code may never reach
       the ladder.
     - Serious
     - trim_sar has a load input and a 6-bit stored word including th; reset, load, start and
       hold have that priority.
     - The function bench runs the search. The logic's self-checking bench (sar_bench, row
       logic_bench) runs search, power loss with the flops unknown, reset and reload 18 times,
       with the same code on the pins each time, and the power-up bench does it on the whole
       circuit (power_up, row power_up_load).
   * - 4
     - Power-up at the mid code puts a high part above 1.30 V until its code is loaded.
     - Serious
     - Reset selects a safe code 100 mV below mid.
     - Power-up bench on the slow corners, whose untrimmed V2 is highest: empty rail, reset at
       the safe code, search, a collapse of the rail and the reload of the stored code (rows
       power_up_peak, power_up_load and power_up_safe_code).
   * - 5
     - V1 peak is tested only from an empty rail, where the edge coupling is strongest.
     - Serious
     - The coupling is sized for an edge from V1 of 1.3 V with the gate low.
     - Clamp bench: 2 mA steps from an empty rail, from a settled 5 uA and after a 5 us gap
       (row v1_clamp).

Review of the first landing
---------------------------

The landed netlists and the waveforms of their sign-off runs were read at the five corners, and
the failing runs were repeated with the internal nodes saved. The failing cases come from
schematic runs of the first landing, and the tests and runs named are those of the repaired
circuit, with the figures given in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_hot, 50 uA into 600 kOhm, the top of R2 wandered from 0.72 to 0.87 V and then
       fell to 0.09 V, M8 sank up to 70 uA and V2 fell to 0.64 V every 35 us.
     - Serious
     - The core cascode is biased from a diode in the mn1 leg instead of yc, so the CTAT loop no
       longer reaches into the core, and the CTAT loop has a dominant pole of 0.5 pF on yc. The
       capacitor goes to vss, not to V2 as planned, because tied to V2 it carried every V2 step
       into the CTAT current and made the reference a positive feedback (Design failures, 'Pole
       capacitor to V2 turned the reference into positive feedback').
       The core shows no ringing after a charge pulse, so it has no capacitor of its own.
     - reference_loops bench (project rows ctat_loop_pm and core_loop_pm at every corner);
       r2top ripple in the regulation and gap benches (rows reference_at_rest_regulation and
       reference_at_rest_gap); ``make ripple``.
   * - R2
     - At tt, 50 uA into 60 kOhm, gap was released by V1 - V2 in a 5 us gap and asserted 24
       times until ngspice stopped.
     - Serious
     - Gap is held in a latch on the well node and released only when V1 rises about 50 mV
       above its value sampled at the first assertion.
     - Steps bench at every corner, gaps of 5 to 50 us and steps down (figure gap_edges_max,
       rows step_settle and step_peak); clamp bench (row v1_clamp).
   * - R3
     - At ff_hot, 5 uA into 600 kOhm, code 63, start-up stopped at 0.95 V because q rested at
       mid-rail on the hold gate, which drew 2.3 uA.
     - Serious
     - The gate inputs driven by q are starved from the core to 45 nA or less. x gets a second
       pull-down once ref_ok is high, so it snaps through mid-rail, and drives a long ref_ok
       inverter.
     - own_current bench at codes 0 and 63 at every corner (project row own_current_low_input);
       startup bench at every corner (row startup).
   * - R4
     - At four corners with 600 kOhm the loop gain's DC phase was 180 deg, because the series
       current rose with V2 at 15 uS.
     - Serious
     - A regulated cascode on iref's sink and a PMOS cascode on mp5 and mpc3.
     - Stability bench prints lf_phase_deg and pm_deg at both loads (rows shunt_pm and
       shunt_ugf); series_conductance review bench.
   * - R5
     - ff_cold needed code 63 and missed by 19.8 mV, and the mid code was centred 11 mV low.
     - Serious
     - The PTAT core devices are four times larger against mismatch, the weights are refitted,
       and the range is centred in codes.
     - Function bench at every corner (row function_corners); ``make seeds`` (8 seeds at
       ff_cold and ss_hot).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Closing the series switch pulls ``limited`` down, which the edge path watches, so gap
       asserts again on every release and on a step down to 5 uA.
     - Serious
     - The set input of the gap latch is armed only after 2 us without a request, which also
       blanks the edge path after each release.
     - Steps bench, gap assertions counted in each gap and at each step down (figure
       gap_edges_max).
   * - C2
     - The CTAT pole capacitor on yc would delay start-up at ss_cold to 46 to 106 us.
     - Serious
     - The core cascode is biased from the core, the injector feeds the mn1 side so ref_ok can
       rise only once the cascoded leg conducts, and a device gated by ref_ok lifts yc during
       start-up. The yc capacitor goes to vss (see R1). The nodes that the injector moves settle
       3.4 to 7.9 us after it starts, not 2 us, because V2 is still ramping, so the rows hold
       instead that they settle before V2 reaches the hold release near 0.8 V (open item
       start_up_2us in signoff/pending).
     - reference_start bench (project rows core_ready and ctat_ready, figures ref_ok_us and
       core_move_us); ref_ok_us in the steps bench.
   * - C3
     - Centring in millivolts leaves ff at the end of the trim range.
     - Serious
     - The range is centred in codes at each corner's temperature.
     - Function bench at every corner with the code printed (code_found); ``make seeds``.
   * - C4
     - Benches read internal shunt nets that an extraction may rename.
     - Serious
     - Every net that a bench reads or steers is labelled in the drawn shunt's top cell from one
       list in the layout script, so the extracted netlist keeps the schematic's names, and the
       script stops if a listed net has no wire to carry its label.
     - signoff/shunt.toml (DRC and LVS); every bench of signoff/parcel.toml runs the extracted
       shunt and reads these nets by name.
   * - C5
     - A Schmitt gate on q still conducts through its input stacks at ff_hot.
     - Serious
     - Starved inputs on q's gate (45 nA or less at ff_hot), and regenerative hysteresis on x
       (a second pull-down switched by ref_ok).
     - own_current bench at codes 0 and 63 (project row own_current_low_input).
   * - C6
     - The iref cascode alone cannot reach a fifth of the load's conductance.
     - Minor
     - The bound is half the load's conductance, and mp5 and mpc3 are cascoded too.
     - series_conductance review bench; lf_phase_deg of the stability bench.
   * - C7
     - R1, R2's fixed part and R3 are not whole numbers of the 39.9 um unit.
     - Minor
     - Every rppd resistor is a whole number of units, and the weights are refitted. The
       layout script draws each resistor from 39.9 um units in one array with dummies at both
       ends of every row, and stops on a resistor that is not a whole number of units.
     - ``make reference`` and ``make code-step`` recorded again in the review runs;
       signoff/shunt.toml (LVS of the unit array, row trim_margin on the extracted shunt).
   * - C8
     - At 60 kOhm, gaps of 10 us and more take V2 below an hv threshold, so the open switch can
       conduct.
     - Not graded
     - The gap latch and the switch driver run from the well node, and a return from a rail
       below about 0.55 V is treated as a start-up (``start_off`` pulled low on the release).
     - Steps bench, gaps of 10, 20, 30 and 50 us at 60 kOhm.

Changes to the step response
----------------------------

Debug runs of the drawn shunt's start, 50 us gap and step up from the lowest input found the
three faults below. The fixes add a port to the shunt (v1, the plate of the V1 to d capacitor),
so they are listed here with the cases that they were checked on. They were not given to a
separate review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The hold lets go of node d only at V2 = 1.0 V when V2 rises fast, and a 50 us gap at
       600 kOhm takes V2 below the trip, so d meets V_ref 0.17 V short of M8's level and V2
       peaks at 1.37 V (tt) to 1.49 V (ss_cold).
     - Serious
     - The R2 tap lies 72 units above the ladder instead of 87, so the hold lets go near
       0.9 V, and mhl_n carries twice the current.
     - Steps bench at every corner (rows step_peak, step_settle); own_current bench at codes 0
       and 63 (row own_current_low_input).
   * - S2
     - At ss_cold the split's gate node cascode rides up with ``limited`` above V2 when ref_ok
       releases it, and the series path stops for 15 us.
     - Serious
     - A 2 pF cap_cmim from cascode to vss.
     - Steps bench at ss_cold; gap bench at ss_hot (row gap_droop).
   * - S3
     - On a step up from the lowest input M8 needs 0.12 V more gate drive, which C1 gives it only
       through an equal overshoot of V2 (1.30 to 1.35 V).
     - Serious
     - A 0.6 pF cap_cmim from V1 to node d, since V1 moves by 0.7 to 1.2 V whenever the input
       crosses the series limit.
     - Steps bench at every corner; stability bench at every corner (rows shunt_pm and
       shunt_ugf, because the capacitor loads node d).

Review of the model and drawn-shunt landing
-------------------------------------------

Runs of the steps bench with the clamp current, V1, ref_ok, the start path and node d saved
showed that the start was set by the clamp, not by the reference. The fixes below were checked on
the cases named, with the shunt drawn and extracted and the other blocks as schematics. A
separate review of the changed plan added U2 to U5, which refine T1 to T4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1, U5
     - The clamp took 48 to 49 uA of a 50 uA start at 2 us and V1 climbed at 30 to 50 mV/us,
       because Xcc with Xrl held the bypass gate at C R dV1/dt. A fast path that acts only above
       the onset cannot hold the 2 mA edge under 3.0 V.
     - Serious
     - A pull-down on the bypass gate (Xen with 30 kOhm) enabled through a capacitor from V1
       while the sense stack is off, released by a copy of the stack's current (Xpf, Xfs), and
       0.6 pF from the gate to vss so that the gate rises slower than the enable. Xcc and Xrl
       are kept, so the 2 mA edge still drives the gate.
     - Steps bench at every corner: project rows start_clamp_share (10 % of a 50 uA input or
       less below 1.5 V) and start_v1_slope; clamp bench (row v1_clamp); clamp_stability
       (row clamp_pm); bias bench (row bias_current).
   * - T2, U2
     - At ss_cold, 2 mA into 600 kOhm, Xpsw still conducted with ref_ok at 1.0 V and the start
       current added to the series current until start_off rose: 1.307 V. A plain cut at ref_ok
       would stall a 60 kOhm start, because iref ran the limit mirror only near V2 = 1.1 V.
     - Serious
     - The start current is handed over: a one-finger copy of Xmo (Xrep) takes an eleventh of
       the series current out of the start reference, so start and series currents together stay
       at or below the larger of 22 uA and the limit, and Xbo runs the limit mirror from the start
       reference. Xmc's gate is fed from V1 through a long device (Xgp) into a diode on V2, so iref
       sits about 60 mV below V2 once V1 leads.
     - Steps bench at every corner (rows step_settle, step_peak, project row start_time); the
       start path's current 1 us after ref_ok, recorded in the review runs.
   * - T3, U3
     - At ff_hot, 5 to 50 uA into 600 kOhm, the limit mirror lagged V1 and passed up to 48 uA,
       and the V1 to d capacitor gave node d too small a kick where the clamp level is lowest
       (1.3003 V).
     - Serious
     - The capacitor from V1 to the limit mirror's gate is 6 pF, which brought the series peak on
       that step from 47.5 to 45.0 uA. A kick to node d independent of the clamp level was built
       and run but not taken (Design failures, 'Step response, attempt 7'), so the V1 to d
       capacitor stays and U3 stays open (signoff/pending).
     - Steps bench at every corner (row step_peak); ``make near-limit`` (a step up and a gap
       2 uA above each corner's series limit, recorded in the review runs).
   * - T4, U4
     - A gap that started within about 2 us of the last return was never latched.
     - Serious
     - A second replica comparator (Xmr2) sets the latch once ``armed`` has seen about 0.5 us of
       series current above twice the trip (Xmr3). The edge path keeps its 2 us of quiet time.
     - Steps bench at every corner, two 5 us gaps 1.5 us apart (project rows gaps_missed and
       gap_assertions); the step down to the lowest input in the same bench.
   * - T5
     - Each gap assertion was counted in the window where it occurred, so a re-assertion after
       the input's return counted elsewhere, and no count had a row.
     - Serious
     - Assertions count from each input fall to the next one. Rows of the project's own at
       every corner: gap_assertions (at most one), gap_assertions_elsewhere (none) and
       gaps_missed (none).
     - Unit tests of measure/post.py, one with a re-assertion 1 us after the return; steps
       bench at every corner.
   * - Slow fall
     - A tag that leaves the field takes the input to zero over hundreds of microseconds. At
       ff_cold, 2 mA into 600 kOhm, such a fall stopped the solver as the series current passed
       the gap trip, and with the replica re-armed at once gap chattered five times at ff_hot.
     - Serious
     - abstol 1e-13 in the steps bench; ``armed`` charges only above twice the trip and only
       while V1 leads ``limited`` by a threshold (Xal1), as in a full return, so the charge that
       V1 hands to V2 after a release no longer arms the replica path.
     - Steps bench at every corner, a fall from the step's input to zero over 200 us (project
       row fall_rebound, and the fall counted in gap_assertions).
   * - T6, U1
     - At ss_cold with 600 kOhm and at ss_hot with 60 kOhm the power-up bench stopped at the
       reset's release with 'time reversal in Icarus Shim VPI', and the function bench at ss_cold
       in the search. Sampling cmp on either edge of the logic's clock would hand trim_sar each
       decision one bit late.
     - Serious
     - The logic's outputs leave 200 ns after their clock edge (d_cosim delay), so d_cosim never
       cuts an accepted step back to an output inside it. The comparator's output and the reset
       level reach the logic through flops on a second clock a quarter period after the falling
       edge on which trim_sar fires the comparator, and a quarter period before the rising edge on
       which it reads cmp. The memory's contents are brought out to the bench.
     - Power-up bench at ss_cold, ss_hot and ff_cold, both loads (rows power_up_peak,
       power_up_load, power_up_safe_code, and the project's rows power_up_reload_code and
       power_up_stored_code); function bench at every corner (rows function_typical,
       function_corners, residual).
   * - T7
     - An absolute run folder in a generated file: doc/datasheet_results.rst named its generator's
       command with the folder of the machine that ran it.
     - Minor
     - doc/datasheet.py names the spec folder from build/signoff/ on, as the project or a clone
       of it holds it, and refuses a folder outside such a tree.
     - Unit tests of doc/datasheet.py; the datasheet regenerated from the clean-clone sign-off
       run named in the README.
   * - Shunt loop DC point
     - At 2 mA into 600 kOhm the pulsed measurement's DC step left a residue of the current step
       near 1e-10 A, below the solver's resolution, so shunt_pm and shunt_ugf had no figure in 3
       of 20 runs.
     - Serious
     - The shunt loop is measured in AC at the operating point of the trimmed code, steered to
       the live state with the clamp_stability bench's nodesets and checked for a running
       reference and a conducting bypass device. The margin at 5 uA, where no operating point
       stands, stays a pulse run.
     - Stability bench at every corner and case (rows shunt_pm, shunt_ugf); ``make
       stability-low``, recorded in the review runs.

Rest of the core drawn
----------------------

The series path, the clamp and the comparator are drawn as the shunt is, each by a short script
that places the kit's PCells through the helpers in ``layout/draw.py``, and every whole-circuit
bench simulates all four blocks extracted (capacitance only). The points that the plan names for
these drawings, and the run that covers each:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Point
     - As drawn
     - Check or run
   * - Limit mirror ratio (700)
     - Xmd between the two halves of Xmo (6 and 5 fingers of 23/1 um) with Xrep beside it as a
       twelfth finger, dummies at both ends and beside Xmd.
     - signoff/series.toml: LVS, the row series_limit at every corner and its planted fault (Xmo
       a finger short in the schematic and the drawing); the whole circuit's model_series_limit
       row.
   * - Replica ratio (400)
     - Xmr with its copies Xmr2 and Xmr3 between the two halves of Xms (5 and 5 fingers), with
       dummies.
     - signoff/series.toml LVS; the steps bench's gap rows at every corner.
   * - Comparator pairs
     - Input pair in ABBA (two 8/6 um units a side), NMOS latch pair in ABBA ABBA, PMOS latch pair
       in ABBA, each row with end dummies and every spine of a pair at equal distances from one
       axis.
     - signoff/comparator.toml: LVS and the offset row at every corner; the function rows.
   * - Clamp sense stack
     - Xpi, Xpf, Xp1 and Xn1 at the left ends of their rows, over the bias resistor Xrs; the
       bypass device in a ring of its own at the other end.
     - signoff/clamp.toml: LVS and the row v1_alone; the whole circuit's v1_clamp and clamp_pm.
   * - Nets that benches read
     - Labelled in each top cell from one list in its script.
     - The whole-circuit benches' saves and nodesets, which fail on a missing node.
   * - Estimated wire loads
     - Removed from the three block schematics; the loads between blocks stay in
       circuits/parcel.spice, as no top level is drawn (listed in signoff/pending).
     - LVS of each block against its schematic.
   * - Planted layout faults
     - The clamp's NMOS row without its thick-oxide cover (DRC), the comparator's PMOS well drawn
       tight (DRC), the series path's middle tap of the replica group left out (DRC).
     - The faults check of each block's configuration.
   * - Latch-up reach of the taps
     - Every part of N+ Activ in the substrate within 20 um of a substrate tie (LU.b), and of P+
       Activ in an N-well within 20 um of a well tie (LU.a): rows of devices taller than 14 um
       take taps as tall as their tallest device (the clamp's NMOS row, for its 50 um Xen, and
       the comparator's NMOS latch row of 16 um units).
     - make taps (layout/tap_reach.py) on the four drawings in make test, and its unit tests on
       small drawn cases; the kit's deck, which signoff runs, flags only an Activ shape with no tie
       within 20 um of any of its parts.

Power-up of a trimmed part
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - After the reload V2 climbed from the safe code's rail at 7.5 mV/us (M7 into C1): 66.0 us
       at ff_hot.
     - Serious
     - Slew path from d while V2 stands 50 mV below its reference.
     - Power-up bench at every corner, load and step.
