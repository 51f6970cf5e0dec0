Review runs
===========

These runs stand outside CI, because they are too narrow to gate a landing or sweep more than a
CI run holds. Each is a make target that calls ``signoff sim`` on a bench of
``signoff/parcel.toml`` that no row uses. Every figure here comes from the commit named with it,
from schematic simulations made before the shunt was drawn unless the section names the blocks
that were drawn and extracted; the targets now build every drawn block first and run their
extracted netlists.
Failures are recorded as they came.

Reference over temperature (DR1)
--------------------------------

``make reference`` runs the whole circuit at the mid code, 50 uA into 600 kOhm, at -20, 27 and
70 C for each corner's process and passives. Commit 3856de6 (the repaired reference with its
resistors in whole units, before the merge with the loop and hold repairs).

.. list-table::
   :header-rows: 1

   * - Corner
     - V2 at -20 C (V)
     - V2 at 27 C (V)
     - V2 at 70 C (V)
     - Drift to -20 C (mV)
     - Drift to 70 C (mV)
   * - tt
     - 1.2056
     - 1.2108
     - 1.2027
     - -5.2
     - -8.0
   * - ss (wcs)
     - 1.2828
     - 1.2854
     - 1.2808
     - -2.6
     - -4.6
   * - ff (bcs)
     - 1.1254
     - 1.1327
     - 1.1152
     - -7.3
     - -17.5

The untrimmed spread at 27 C is 153 mV (1.133 to 1.285 V), against 271 mV in the first landing
(commit 8d1ad72, 1.053 to 1.324 V). In the function bench of the sign-off run named in the README
the search finds codes 16 (ss_cold), 17 (ss_hot), 30 (tt), 48 (ff_cold) and 49 (ff_hot), so every
corner is 14 or more codes from either end of the range.

Code step (DR2)
---------------

``make code-step`` steps the code by 8 LSB at 200 us and back at 400 us, 50 uA into 600 kOhm at
tt. Commit 3856de6.

.. list-table::
   :header-rows: 1

   * - Direction
     - Lag after 10 us (mV)
     - Lag after 30 us (mV)
     - Lag after 55 us (mV)
   * - Up, 80.9 mV
     - 41.3
     - 3.45
     - 0.09
   * - Down
     - 17.5
     - 0.79
     - 0.02

V2 is within 0.5 mV of its final value 55 us after the code moves, so a comparator that fires
50 us after the move (2.5 clocks at 50 kHz) sees it within about 1 mV. The upward step is slower
because node d can fall only at M7's current over C1.

Trim codes over seeds (R5, C3)
------------------------------

``make seeds`` runs the function bench, the whole circuit with the search logic, on 8 mismatch
seeds at ff_cold and ss_hot. Commit 3856de6. The tt seeds come from the residual row of the
sign-off run named in the README, on the merged repairs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes found
     - Error after the search (mV)
   * - ff_cold
     - 37 to 53
     - -4.5 to +0.05
   * - ss_hot
     - 9 to 21
     - -4.9 to -2.0
   * - tt (residual row)
     - 26 to 32
     - -3.7 to -0.7

Every seed ends 9 or more codes from either end of the range, and no seed needs the end codes 0
or 63.

Target sweep (DR2)
------------------

``make vtarget-sweep`` runs the function bench, the whole circuit with the search logic from an
empty rail, at tt with the target pin moved over +/-100 mV: in 2 mV steps on the 50 kHz clock
(101 runs) and in 10 mV steps on a 5 kHz clock (21 runs, ``function_slow``). Commit e339245,
the first landing. The sweep was not run again on the repaired circuit.

.. list-table::
   :header-rows: 1

   * - Clock
     - Runs
     - Error after the search (mV)
     - Codes
   * - 50 kHz
     - 101
     - -4.53 to +0.22
     - rise monotonically with the target, 14 at -100 mV to 54 at +100 mV
   * - 5 kHz
     - 21
     - -1.10 to -0.74
     - equal to the 50 kHz codes at all 21 targets

The equal codes show that V2 has settled when the comparator fires at 50 kHz. The error is one
sided, from 0 to about -5 mV, because a high comparator output clears the trial bit, so the search
ends on the highest code whose V2 is not above the target.

Gap at the lowest inputs (DR6)
------------------------------

``make gap-checks`` brings the whole circuit up at the mid code at the lowest input of each load
and reads gap in the settled part of the run. Commit 02413ec.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input and load
     - V2 settled (V)
     - Highest gap (V)
   * - ff_hot
     - 5 uA, 600 kOhm
     - 1.1006
     - 5.7e-7
   * - ff_hot
     - 30 uA, 60 kOhm
     - 1.1108
     - 3.5e-7
   * - ss_cold
     - 5 uA, 600 kOhm
     - 1.2782
     - 2.7e-8
   * - ss_cold
     - 30 uA, 60 kOhm
     - 1.2796
     - 2.0e-8

Gap stays low at both lowest inputs.

Series output conductance (R4, C6)
----------------------------------

``make series-conductance`` holds 50 uA into 600 kOhm and reads the series current at codes 24
and 40, which move V2 by about 80 mV with the input above the series limit. The bound of the plan
is half the load's conductance, 0.83 uS. Commit 02413ec.

.. list-table::
   :header-rows: 1

   * - Corner
     - Series output conductance (uS)
   * - tt
     - -0.124
   * - ss_cold
     - -0.020
   * - ss_hot
     - -0.093
   * - ff_cold
     - -0.047
   * - ff_hot
     - +0.798

The first run at ff_cold stopped with 'timestep too small' at V1 at 28.6 us, and the bench now
runs at reltol 1e-5, as the benches that cross gap edges do. The first landing gave 14.4 to
16.3 uS. ff_hot sits just inside the bound.

Crossings of the ranges, whole core extracted
---------------------------------------------

The commands of ``make crossings``, run with more jobs at once (``-j 5`` and ``-j 3``), on the
working tree of commit 3d14806 with all four blocks drawn and extracted in every bench. The
corners and benches are those of the earlier run below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp, highest V1 (V)
     - Startup, V2 at 5 uA (V)
     - Function, code and error (mV)
     - Gap at 5 uA, 600 kOhm and 30 uA, 60 kOhm
   * - ss, -20 C, bcs
     - 2.579
     - 1.1891
     - 10, -1.92
     - low, low
   * - ss, 70 C, bcs
     - 2.533
     - 1.1913
     - 9, -2.20
     - low, low
   * - ff, -20 C, wcs
     - 2.199
     - 1.1921
     - 56, +0.18
     - low, low
   * - ff, 70 C, wcs
     - 2.113
     - 1.1654
     - 60, -2.45
     - low, low
   * - ss_cold
     - 2.549
     - 1.1966
     - 16, -0.08
     - low, low
   * - ff_hot
     - 2.168
     - 1.1742
     - 49, -1.31
     - low, low

Every run finished, the clamp bench at ss, -20 C with bcs passives included, which stopped with
'timestep too small' in the earlier run. The extracted clamp's peak V1 is 30 to 180 mV above the
schematic's and stays under 3.0 V. The search ends 3 codes from the top of the range at ff, 70 C
with wcs passives and 9 codes from the bottom at ss, 70 C with bcs passives, so a fast part with
mismatch at that crossing can still reach the end of the range (signoff/pending).

Crossings of the ranges, schematic
----------------------------------

``make crossings`` runs the shortest bench of each block (clamp for the clamp, gap_checks for
the series path, startup at 5 uA for the shunt, function for the comparator and the whole
circuit) at corners that cross the specification's ranges: each MOS corner against the opposite
resistor and capacitor corners at both ends of the temperature range, and slow and cold or fast
and hot at the lowest input. The configuration is ``review/crossings.toml``. Commit 02413ec, with
the startup runs repeated after that bench moved to reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp, highest V1 (V)
     - Startup, V2 at 5 uA (V)
     - Function, code and error (mV)
     - Gap at 5 uA, 600 kOhm and 30 uA, 60 kOhm
   * - ss, -20 C, bcs
     - stops at 63.2 us; 2.535 at reltol 1e-6
     - 1.1894 (stopped at 20.3 us at reltol 1e-4)
     - 10, -1.56
     - low, low
   * - ss, 70 C, bcs
     - 2.353
     - 1.1916 (stopped at 20.3 us at reltol 1e-4)
     - 9, -1.76
     - low, low
   * - ff, -20 C, wcs
     - 2.017
     - 1.1927
     - 55, -3.87
     - low, low
   * - ff, 70 C, wcs
     - 1.937
     - 1.1617
     - 60, -1.13
     - low, low
   * - ss_cold
     - 2.386
     - 1.1967
     - 16, +0.08
     - low, low
   * - ff_hot
     - 1.990
     - 1.1696
     - 49, +0.02
     - low, low

Every block works at the crossings, within the limits of the specification's rows. Two points
are recorded against them. The clamp bench at ss, -20 C with bcs passives stops with 'timestep
too small' at V1 at the drop from 2 mA to 5 uA at reltol 1e-5, and runs through at reltol 1e-6,
so the stop is the solver's (listed in signoff/pending). The fast process with wcs passives
needs codes 55 and 60, and the slow process with bcs passives codes 9 and 10, closer to the ends
of the range than at the specification's corners (16 to 49), so the crossings use up most of the
margin that the trim keeps for mismatch.

Input ripple (R1)
-----------------

``make ripple`` holds a trimmed rail at 600 kOhm and adds a sine of 10, 50, 90 and 100 % of the
input (50 uA or 1 mA) at 10 kHz, 100 kHz and 1 MHz from 200 us on, at tt, ss_hot and ff_hot. It
reads V2 and the top of R2 from 300 to 500 us. Commit 02413ec with the bench at reltol 1e-5.
The table gives the lowest and highest V2 and the peak-to-peak of the top of R2 over the runs of
each row.

.. list-table::
   :header-rows: 1

   * - Input
     - Ripple
     - V2 (V)
     - Top of R2 (mV)
     - Runs that stopped
   * - 50 uA
     - 10 %
     - 1.1835 to 1.2003
     - 0.75 or less
     - none
   * - 50 uA
     - 50 %
     - 1.1563 to 1.2163
     - 14.5 or less
     - none
   * - 50 uA
     - 90 %
     - 1.1159 to 1.2401
     - 24.7 or less
     - tt and ff_hot at 100 kHz
   * - 50 uA
     - 100 %
     - 1.0127 to 1.2696
     - 33.0 or less
     - ff_hot at 100 kHz
   * - 1 mA
     - 10 to 90 %
     - 1.1781 to 1.2073
     - 4.4 or less
     - none
   * - 1 mA
     - 100 %
     - 1.0578 to 1.2463
     - 38.1 or less
     - ss_hot at 10 kHz

No run collapses the rail as the first landing did. The top of R2 follows V2 through the
reference's own supply sensitivity and settles back between cycles. V2 leaves the 1.15 to
1.25 V window only where the ripple takes the input below the series limit for tens of
microseconds (50 uA at 90 % and 100 %, either input at 100 % and 10 kHz), which is an input gap
rather than ripple, and stays above 1.01 V there. Four of the 72 runs stopped with 'timestep
too small' at V1, where the input crosses zero or the series limit at 100 kHz or 10 kHz.

Long gap from the lowest input
------------------------------

``make long-gap`` runs benches/long_gap.sp at the five corners: the trimmed circuit at 5 uA into
600 kOhm, a 50 us input gap, and the return. The open finding was that V1 might fall below V2 in
such a gap, so that the two well switches conduct together. The runs below (drawn shunt
extracted, the other blocks as schematics, made on the circuit of this landing with
``signoff sim`` at each corner in turn) show that V1 never falls more than 11.4 mV below V2,
far short of an hv PMOS threshold, so neither well switch turns on and the finding is cleared.

.. list-table::
   :header-rows: 1

   * - Corner
     - V1 below V2 at most (mV)
     - Droop in 50 us (mV)
     - V2 after the return (V)
     - gap held through the gap
   * - tt
     - 4.3
     - 374.8
     - 1.194
     - yes
   * - ss_cold
     - 10.5
     - 338.6
     - 1.196
     - no (gap falls low within the gap)
   * - ss_hot
     - 2.8
     - 401.6
     - 1.188
     - yes
   * - ff_cold
     - 5.5
     - 350.2
     - 1.183
     - yes
   * - ff_hot
     - 11.4
     - 416.8
     - 1.176
     - yes

The droop is that of 2 uA of load and the circuit's own current on 300 pF over 50 us. At ss_cold
gap does not stay high for the whole gap from the lowest input (its lowest level in the gap is
0 V), which no row covers; it is listed in signoff/pending.

Step up and gap near the series limit (T3)
------------------------------------------

``make near-limit`` runs benches/near_limit.sp at each corner with an input 2 uA above that
corner's series limit (the model bench's figures of the sign-off run of cea1a58): 5 uA into
600 kOhm, a step up to that input, a 5 us gap and the return. Drawn shunt extracted, the other
blocks as schematics, made on the circuit of this landing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (uA)
     - Peak after the step up (V)
     - Lowest after the step up (V)
     - Droop in the gap (mV)
     - Peak after the return (V)
     - Node d before and in the gap (V)
   * - tt
     - 37.3
     - 1.264
     - 1.169
     - 34.2
     - 1.205
     - 0.296, 0.192
   * - ss_cold
     - 32.9
     - 1.245
     - 1.106
     - 16.8
     - 1.228
     - 0.357, 0.233
   * - ss_hot
     - 33.9
     - 1.260
     - 1.170
     - 38.9
     - 1.196
     - 0.310, 0.199
   * - ff_cold
     - 42.1
     - 1.252
     - 1.149
     - 29.7
     - 1.198
     - 0.285, 0.188
   * - ff_hot
     - 41.9
     - 1.275
     - 1.176
     - 50.7
     - 1.184
     - 0.239, 0.153

Every peak stays under 1.28 V. Node d loses about 0.1 V in the gap through the V1 to d capacitor,
as T3 foresaw, and the return stays inside the window. After the step up at ss_cold V2 swings
down to 1.106 V before it settles, below the 1.15 V window (the lowest level of the stair, read
from 150 to 250 us), which is listed in signoff/pending.

Start hand-over (T2)
--------------------

``make start-handover`` runs benches/start_handover.sp, the blocks wired with an ammeter in the
series block's V2 pin, from an empty rail at the mid code. The figure is the whole current that
the series block drives into V2, start path and limit mirror together, 1 us after ref_ok rises
and at its peak. At ss_cold, 2 mA into 600 kOhm (``signoff sim`` of that case alone, drawn shunt
extracted): ref_ok 16.5 us after the step, 20.4 uA 1 us later with V2 at 0.739 V, a peak of
31.0 uA against a settled limit of 31.0 uA, so start and series current together never pass the
limit. A debug copy of the series cell with an ammeter in the start path's own drain (scratch deck,
not committed; the same circuit, drawn shunt extracted) splits that current at ss_cold: with 2 mA
into 600 kOhm the start path carries 12 nA 1 us after ref_ok and the limit mirror 20.4 uA, and
with 50 uA into 60 kOhm the start path carries none, the limit mirror 22.7 uA, ref_ok rises at
17.1 us and the sum peaks at 31.1 uA.

Shunt loop at 5 uA (DR10)
-------------------------

``make stability-low`` runs benches/stability_low.sp at the five corners, 5 uA into 600 kOhm after
the trim prologue, with the drawn shunt extracted and the other blocks as schematics (commit
7ebbf21). At 5 uA no operating point stands for an AC run, so the loop comes from a voltage pulse
and a current pulse on a rail brought up from empty, each with a step 150 us later for the loop
gain at DC. The pulses resolve the loop from 8 kHz up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bypass current (uA)
     - Unity gain (kHz)
     - Phase margin (deg)
   * - tt
     - 2.24
     - 34.7
     - 69.7
   * - ss_cold
     - 2.35
     - 38.3
     - 74.8
   * - ss_hot
     - 2.29
     - 10.6
     - 13.7
   * - ff_cold
     - 2.17
     - 37.2
     - 66.2
   * - ff_hot
     - 2.07
     - 7.3
     - 355.1

At ss_hot and ff_hot the loop crosses unity at or below the pulses' lowest frequency, so the
margins printed there come from the gap between the DC point and 8 kHz and are not margins. That
point stays open in signoff/pending (stability_low_window).
