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
       at ff_hot and ss_cold (not run yet, see signoff/pending).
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
     - Stability bench, figures pm_low_deg and ugf_low_khz at every run.
   * - DR11
     - A Tian operating point can sit in the zero-current state.
     - Minor
     - The shunt's loop is measured from pulses on a rail brought up from empty, and the clamp's
       from an operating point steered with .nodeset; both fail unless the reference runs and
       the bypass device conducts.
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
     - The edge path may assert gap only while V1 is within about 0.3 V of V2.
     - Steps bench: 2 mA to 50 uA and to the lowest input, and back (rows step_settle and
       step_peak).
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
     - The function bench runs the search; a test of search, power loss, reload and the same V2
       is part of the logic's self-checking bench, not built yet (signoff/pending).
   * - 4
     - Power-up at the mid code puts a high part above 1.30 V until its code is loaded.
     - Serious
     - Reset selects a safe code 100 mV below mid.
     - The steps run with this sequence on a high part is not built yet (signoff/pending).
   * - 5
     - V1 peak is tested only from an empty rail, where the edge coupling is strongest.
     - Serious
     - The coupling is sized for an edge from V1 of 1.3 V with the gate low.
     - Clamp bench: 2 mA steps from an empty rail, from a settled 5 uA and after a 5 us gap
       (row v1_clamp).
