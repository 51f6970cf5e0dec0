Design failures
===============

Each entry gives what was seen, its cause and the fix. The runs are schematic simulations at the
corner named.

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
   stopped with 'timestep too small' at V1. See signoff/pending for the state of the fix.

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
