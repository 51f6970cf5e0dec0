Review runs
===========

These runs stand outside CI, because they are too narrow to gate a landing or sweep more than a
CI run holds. Each is a make target that calls ``signoff sim`` on a bench of
``signoff/parcel.toml`` that no row uses. Every figure here comes from schematic simulations of
the commit named with it. Failures are recorded as they came.

Reference over temperature (DR1)
--------------------------------

``make reference`` runs the whole circuit at the mid code, 50 uA into 600 kOhm, at -20, 27 and
70 C for each corner's process and passives. Commit 8d1ad72.

.. list-table::
   :header-rows: 1

   * - Corner
     - V2 at -20 C (V)
     - V2 at 27 C (V)
     - V2 at 70 C (V)
     - Drift to -20 C (mV)
     - Drift to 70 C (mV)
   * - tt
     - 1.1937
     - 1.1891
     - 1.1823
     - +4.7
     - -6.8
   * - ss (wcs)
     - 1.3326
     - 1.3243
     - 1.3109
     - +8.3
     - -13.4
   * - ff (bcs)
     - 1.0474
     - 1.0532
     - 1.0751
     - -5.9
     - +21.9

The ss_cold and ss_hot corners differ only in the capacitor corner, and so do ff_cold and
ff_hot, so they give the same reference. The untrimmed spread at 27 C runs from 1.053 to 1.324 V,
against a trim range of -160 to +155 mV around the mid code. The fast corner needs +147 mV, so it
keeps only 8 mV of range for mismatch.

Code step (DR2)
---------------

``make code-step`` steps the code by 8 LSB (+80 mV) at 200 us and back at 400 us, 50 uA into
600 kOhm at tt. Commit 8d1ad72.

.. list-table::
   :header-rows: 1

   * - Direction
     - Lag after 10 us (mV)
     - Lag after 30 us (mV)
     - Lag after 55 us (mV)
   * - Up, 79.9 mV
     - 40.9
     - 3.6
     - 0.11
   * - Down
     - 17.7
     - 0.87
     - 0.03

V2 is within 0.5 mV of its final value 55 us after the code moves, so a comparator that fires
50 us after the move (2.5 clocks at 50 kHz) sees it within about 1 mV. The upward step is slower
because node d can fall only at M7's current over C1.

Target sweep (DR2)
------------------

``make vtarget-sweep`` runs the function bench, the whole circuit with the search logic from an
empty rail, at tt with the target pin moved over +/-100 mV: in 2 mV steps on the 50 kHz clock
(101 runs) and in 10 mV steps on a 5 kHz clock (21 runs, ``function_slow``). Commit e339245.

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
