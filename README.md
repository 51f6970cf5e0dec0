# PARCEL

PARCEL is the supply regulator of a passive UHF RFID tag in IHP SG13G2. The rectifier delivers
5 uA to 2 mA into node V1, and PARCEL turns it into the rail V2 at 1.20 V within +/-50 mV, for a
load of 60 kOhm or 600 kOhm with 300 pF, using about 1 uA of its own.

Regulation is current-mode. A coarse clamp sheds the excess at V1, a series path passes at most
35 uA from V1 to V2, and a fine shunt at V2 takes what the load does not. The shunt senses V2
against an embedded reference: a subthreshold PMOS (M6) with its source on V2 and its gate on the
top of R2, which carries a PTAT current plus a CTAT share. A 5-bit trim of R2 in 10 mV steps, with
a half step, is found by a successive-approximation search against a 1.20 V pin.

```
 Iin (rectifier)
   |
   V1 ---+----------------+
   |     |                |
 clamp   |             series ---- V2 ---+--------+---------+-----------+
   |     |            (35 uA max)   ^    |        |         |           |
  VSS    +--- gap, iref, ref_ok ----+  shunt    R_L, C_L  comparator  (logic on V2)
                                        | ^                 |   ^
                                 trim[4:0], th              |   vtarget (1.20 V pin)
                                        +---- trim_sar <----+ cmp
                                              (50 kHz clk)
```

## Results

All figures below come from the sign-off run that `.ci/run` made on a clean clone of commit
4fa2a8c, with all four blocks drawn and their extracted netlists (capacitance only) in every
bench. Only the kit's inverters on the trim pins are simulated from their netlists, and the wires
between the blocks are estimated loads, as no top level is drawn. The model rows compare the
Verilog-A model with that circuit, and the logic rows come from the RTL in Icarus and from the
OpenROAD flow. The verdict of `signoff/parcel.toml` in that run is SIGNOFF OPEN: every miss stands
in `signoff/pending` with its reason and the record of its attempts. The four block
configurations gave SIGNOFF PASS (DRC, LVS, extraction, a row of the block alone and a planted
layout fault each, and the series path also its planted limit fault), and the whole circuit's two
planted faults were caught. The datasheet,
`doc/datasheet.rst`, gives the same results with its plots.

The worst figure of every row at every corner it names (written by `python3 -m measure.results
signoff/parcel.toml build/signoff/parcel/spec/values.csv`; 'no figure' marks a row of which a run
was void):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_typical | -15 to 15 mV | -0.748 |  |  |  |  |
| function_corners | -50 to 50 mV | -0.748 | -0.08 | -1.02 | -2.012 | -2.52 |
| residual | -15 to 15 mV | -5.116 |  |  |  |  |
| v2_trimmed_low | at least 1.15 V | 1.194 | 1.197 | 1.188 | 1.184 | 1.177 |
| v2_trimmed_high | at most 1.25 V | 1.199 | 1.2 | 1.194 | 1.188 | 1.187 |
| bias_current | at most 2 uA | 1.183 |  |  |  |  |
| shunt_pm | at least 45 deg | 89.33 | 89.54 | 89.68 | 88.99 | 91.76 |
| shunt_ugf | at least 60 kHz | 125.2 | 80.05 | 74.79 | 166.4 | 96.5 |
| clamp_pm | at least 45 deg | 94.64 | 94.52 | 94.63 | 94.62 | 94.78 |
| step_settle | at most 60 us | 24.99 | 44.76 | 29.61 | 22.46 | 25.66 |
| step_peak | at most 1.3 V | 1.287 | 1.325 (missed) | 1.272 | 1.283 | 1.283 |
| power_up_settle | at most 60 us | 51.18 | 35.86 | 30.6 | 48.74 | 50.92 |
| gap_droop | at most 75 mV |  |  | 40.66 |  |  |
| v1_clamp | at most 3 V | 2.368 | 2.549 | 2.5 | 2.231 | 2.17 |
| startup | 1.15 to 1.25 V | 1.194 | 1.197 | 1.188 | 1.184 | 1.177 |
| model_agreement | at most 8 mV | 0.2465 | 0.04163 | 0.08171 | 0.1133 | 0.5881 |
| untrimmed_spread | at most 60 mV | 32.56 |  |  |  |  |
| trimmed_spread | recorded mV | 4.636 |  |  |  |  |
| logic_bench | at most 0 count | 0 |  |  |  |  |
| logic_reset | at most 0 count | 0 |  |  |  |  |
| flow_route | at most 0 count | 0 |  |  |  |  |
| flow_slack_slow | at least 0 ns | 0.3928 |  |  |  |  |
| flow_slack_fast | at least 0 ns | 0.1336 |  |  |  |  |
| ctat_loop_pm | at least 45 deg | 70.9 | 70.9 | 70.26 | 70.9 | 64.55 |
| core_loop_pm | at least 45 deg | 70.9 | 70.9 | 70.9 | 70.9 | 70.9 |
| reference_at_rest_regulation | at most 2 mV | 0.1915 | 0.2331 | 0.2862 | 0.04218 | 0.02354 |
| reference_at_rest_gap | at most 2 mV | 0.0005209 |  | 0.002243 |  |  |
| core_ready | at most 0.8 V | 0.6642 | 0.7482 | 0.7005 | 0.6425 | 0.6957 |
| ctat_ready | at most 0.8 V | 0.7467 | 0.8127 (missed) | 0.7729 | 0.7128 | 0.7605 |
| own_current_low_input | at most 2 uA | 0.8404 | 0.7971 | 0.7825 | 0.9429 | 1.016 |
| power_up_peak | at most 1.3 V |  | 1.331 (missed) | 1.292 | 1.256 |  |
| power_up_load | at most 60 us |  | 30.21 | 30.21 | 30.21 |  |
| power_up_safe_code | at least 1 count |  | 1 | 1 | 1 |  |
| power_up_reload_code | at least 1 count |  | 1 | 1 | 1 |  |
| power_up_stored_code | at least 1 count |  | 1 | 1 | 1 |  |
| model_series_limit | 30 to 41 uA | 35.23 | 30.81 | 31.82 | 40.01 | 39.77 |
| start_time | at most 30 us | 22.38 | 41.18 (missed) | 29.61 | 18.48 | 20.06 |
| start_clamp_share | at most 10 % | 5.031 | 2.425 | 17.05 (missed) | 4.037 | 5.604 |
| start_v1_slope | at least 0.3 V/us | 2.98 | 2.808 | 3.194 | 2.795 | 3.143 |
| gap_assertions | at most 1 count | 1 | 1 | 1 | 1 | 1 |
| gap_assertions_elsewhere | at most 0 count | 0 | 0 | 0 | 0 | 0 |
| gaps_missed | at most 0 count | 0 | 1 (missed) | 0 | 0 | 0 |
| fall_rebound | at most 50 mV | 0 | 0 | 0 | 0 | 0 |

The drawn blocks, from the same run (areas and wiring capacitance are signoff's figures of each
block's configuration; each block's own row is described in its section below):

| Block | Area (um²) | Wiring capacitance (fF) | Own row, worst corner | Configuration |
|---|---|---|---|---|
| shunt | 78,032 | 2,871 | trim_margin 14.02 codes | `signoff/shunt.toml` |
| series | 55,428 | 1,285 | series_limit 40.36 uA | `signoff/series.toml` |
| clamp | 19,291 | 534 | v1_alone 2.476 V | `signoff/clamp.toml` |
| comparator | 5,903 | 274 | offset 0.25 mV | `signoff/comparator.toml` |

The review runs (reference over temperature, code step, target sweep, seeds, gap checks, ripple,
series conductance, the 5 uA loop margin, crossings) are in `doc/review_runs.rst`, each with the
commit and the blocks drawn when it was made, and the design failures met on the way are in
`doc/failures.rst`.

Wall time of the benches in the same run, each run a single-threaded ngspice run or command (the
model bench runs three ngspice runs at once), in minutes, from the run folders' file times
(`python3 -m measure.bench_times build/signoff/parcel/spec`): steps 123.1 over 20, power_up 29.9
over 20, power_cycle 25.6 over 6, function 25.6 over 13, stability 22.4 over 20, model 17.6 over
5, gap 11.2 over 4, regulation 9.5 over 10, startup 8.7 over 5, reference_loops 8.6 over 5, clamp
8.0 over 5, clamp_stability 4.8 over 10, own_current 4.6 over 10, reference_start 4.1 over 5,
spread 2.8 over 1, sar_flow 1.8 over 1, bias 0.3 over 1, sar_bench 0.0 over 1, sar_reset 0.0 over
1; 308.8 in all. The whole of `.ci/run` took 43.3 minutes of wall time and 313 CPU minutes on 8
cores, over its 40-minute budget (open item ci_time). In the clean-clone run of 5d026fa, on the
same kind of machine, the same benches took 518.6 minutes and `.ci/run` 70.6 minutes of wall
time. Every bench took 25 to 50 % less time in this run, the logic flow (sar_flow, no analog
netlist) 40 % less, while the netlists differ only in the clamp's and comparator's taps, so the
machine rather than the design made the difference. The whole circuit's planted faults took 26 s, since the series fault runs against the series path's own row. The two
stability benches solve their operating points with Sparse, the rest of the whole-circuit
sign-off with KLU. signoff notes that some operating points of the two stability benches
converged only through ngspice's transient fallback; in that run every point that a loop was
measured at came from Newton's iteration, one of them (the shunt loop at ss_cold, 50 uA into
60 kOhm) from the copy of the deck with a live start's node voltages as nodesets.

## Starts and gaps

A start from an empty rail must not be shed by the clamp. The clamp's bypass gate is coupled to
V1 by 3 pF, which catches a 2 mA edge within its 100 ns, so while the sense stack is off a
pull-down of about 30 uA on that gate (Xen with 30 kOhm, its gate lifted by a capacitor from V1
and emptied by a copy of the stack's current once the stack conducts) absorbs the 3 to 15 uA that
a start drives through the coupling. A 50 uA start then takes V1 to the clamp level within about
2 us, and the clamp takes a few percent of the input below 1.5 V.

The series path starts V2 with a bounded current of about 20 uA from V1 and hands it over to the
limit mirror: a one-finger copy of the mirror's output takes an eleventh of the series current
out of the start reference, so start and series currents together stay at or below the larger of
22 uA and the series limit. The cascode gate of iref is fed from V1 through a long device into a
diode on V2, so the limit mirror runs as soon as the reference does.

The gap signal comes from a latch on the well, set by a replica of the series current (below
about 2 uA) or by an edge path on a fast fall of V1, and released when V1 rises about 50 mV above
its value at the assertion on a step back (100 to 190 mV in a slow fall, where the release rises
slowly). The edge path is armed only after 2 us without a request, which keeps it
from firing again after a step down. The replica has a comparator of its own, armed after about
0.5 us of series current above twice its trip, so that a second gap 1.5 us after a full return is
latched. That comparator arms only while V1 leads the series path's output by a threshold, as
it does in every full return: in a slow fall of the input to zero, each release lets V1's charge
into V2 and the replica reads a return for about 0.75 us, but V1 then leads by only 10 to 40 mV,
so the fall asserts gap once.

The steps bench runs from an empty rail through a step, gaps of 5 and 50 us, steps down to the
middle and lowest inputs and back, gaps of 10, 20 and 30 us, two 5 us gaps 1.5 us apart, and a
fall of the input to zero over 200 us, as a tag leaving the field. It prints, besides settling
and peaks, the first start's time into the window (start_us), the clamp's share of the input
below 1.5 V and V1's rise until it leads V2 by 0.5 V, the gap assertions counted from each fall
of the input to the next, and V2's largest rise after the input has reached zero. The project's
rows on these are start_time, start_clamp_share, start_v1_slope, gap_assertions,
gap_assertions_elsewhere, gaps_missed and fall_rebound in `signoff/parcel.toml`.

## Drawn shunt

The fine shunt, with its reference, trim ladder and C1, is drawn by `layout/shunt.py`, a
klayout.db script that places the kit's PCells one at a time and draws only the wiring, the
PTAT pair's substrate ring and the labels. `make layout` builds it from source: the script writes
`build/gds/shunt.gds`, `signoff extract` runs Magic on it (capacitance only) into
`build/extracted/shunt.spice`, and `layout/couplings.py` writes the netlist that every bench
simulates, `build/extracted/shunt_grounded.spice`: each coupling under 0.5 fF moved to ground at
both ends, the capacitors between the same two nets summed, and the dummies (every terminal on
vss) left out. The thousands of attofarad couplings between the unit resistors had made every
transient about 2.5 times slower. Nothing built is committed; `make picture` draws
`doc/shunt_layout.png` from the built GDS.

![Drawn shunt](doc/shunt_layout.png)

From the bottom up: four rows of rppd units (39.9 by 0.5 um, 100 a row with dummies at both ends
tied to vss, R1, R2, R3 and the ladder each a whole number of units joined in series on Metal1),
the PTAT pair as a 5 by 5 array (mn1 in the centre, the eight mn2 units around it, 16 dummies) in
a substrate ring, the NMOS row, the PMOS row, and the four MIM capacitors (C1, the V1 to d
capacitor, the yc pole and the x capacitor) over the devices they serve. Each row lies between a channel of Metal2 tracks
for its sources and drains below and one for its gates above, and each net's Metal3 spine sits
near the middle of its stubs. The hold gate's halves sit one above the other at the left end
beside mq and the hold device, with their NMOS input and mqn drawn drains up, M8 and its switch
are folded into 5 um fingers, and the gap nets' tracks lie apart from the rest. The slew path sits
at the right end of both MOS rows, so that no device of the reference or the hold gate moved when it
was added, and its two switching nets are kept apart like the gap nets. Every net that
a bench reads or steers is labelled in the top cell from one list in the script.

The shunt covers 78,032 um² (figure shunt.area_um2 of the sign-off run named in the results).
Magic's extraction of that layout holds 2,871 fF of wiring capacitance in all (figure
shunt.wiring_fF), couplings counted once; the hold gate's nodes q and h carry 8.2 and 10.0 fF, x
16.9 fF, node d 115.2 fF (beside C1's 4 pF; 25 fF of it to ref_ok, which rises while the hold
keeps d at ground), the top of R2 75.1 fF, gp 51.4 fF, gn 73.2 fF and ref_ok 70.6 fF
(`build/extracted/shunt_grounded.spice`, summed by net). `signoff/shunt.toml` holds the shunt's DRC, its LVS against `circuits/shunt.spice`, one row
on the shunt alone (trim_margin: 1.20 V lies 8 codes or more inside the trim range at every corner,
benches/shunt_alone.sp on the extracted netlist) and one planted layout fault (a PMOS well drawn
tight around its taps, which DRC finds). In the sign-off run named in the results it passed DRC and
LVS, caught the fault, and gave a trim margin of 13.3 codes at worst (ff_hot; 30.4 at tt, 16.2 at
ss_cold, 17.5 at ss_hot, 14.2 at ff_cold).

## Drawn comparator

The comparator is drawn by `layout/comparator.py` in the same way as the shunt, with the helpers
of `layout/draw.py`. `make layout` writes `build/gds/comparator.gds`, extracts it into
`build/extracted/comparator.spice` and writes `build/extracted/comparator_grounded.spice`, and
`make picture` draws `doc/comparator_layout.png`.

![Drawn comparator](doc/comparator_layout.png)

From the bottom up, the rows are the tail device (drawn gate down, so that the clock's track lies
at the bottom edge), the input pair, the NMOS latch pair, the PMOS latch pair, the four precharge
devices, and the PMOS and NMOS rows of the buffers, the NOR latch and the output driver. Each
matched device is drawn as equal parallel units, which LVS merges back into the one device of the
schematic: the input pair as two 8/6 um units a side in ABBA order, the NMOS latch pair as four
16/2 um units a side in ABBA ABBA order, and the PMOS latch pair as two 4/2 um units a side in
ABBA order. Each of these rows has a dummy unit of the same size at both ends and a tap beyond
it, and every unit has the same orientation. The NMOS latch row's two taps are as tall as its
16 um units, so that every part of the middle units lies within 18.2 um of a tie (LU.b allows
20 um; `make taps`). Every row is centred on one vertical axis, the set
side of the logic mirrored against the reset side, and the tracks in each channel are ordered so
that the order maps onto itself when the two sides are exchanged. The spines of p and q, xn and xp,
set and reset, and qh and ql lie at equal distances either side of the axis, and the tracks of
each pair are drawn to the same length. The clock's spine runs right of the matched rows, clear
of their tracks, and the clock and output tracks lie at the edge of their channels.

The comparator covers 5,903 um² (58.3 by 101.3 um, figure comparator.area_um2). Magic's
extraction holds 274.5 fF of wiring capacitance (figure comparator.wiring_fF). The nets that set
the offset are loaded alike: xn and xp carry 64.9 and 65.0 fF (each with about 12 fF to p or q and
8.2 fF between them), and p and q 37.3 and 36.9 fF. The clock carries 21.1 fF, of which 0.1 fF or
less reaches p, q or vtarget, and vtarget 14.4 fF. `signoff/comparator.toml` holds the comparator's DRC, its LVS
against `circuits/comparator.spice`, one row on the comparator alone and one planted layout fault
(a PMOS well drawn tight around its taps, which DRC finds). The row is the input offset on a held
1.2 V rail with the target pin through 1 kOhm and the clock through two kit inverters
(`benches/comparator_alone.sp`): the target is stepped by 0.1 mV a decision from 3 mV below the
rail, and the offset is read where the output falls. It must lie within 0.5 mV, because
mismatch takes 2.4 to 2.6 mV of the 3 mV that the residual budget gives the comparator at three
sigma (16 seeds at tt, drawn as in the spread bench).

| Offset, comparator alone | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Extracted (mV) | 0.15 | 0.15 | 0.25 | 0.05 | 0.15 |

The search of the whole circuit at tt with the extracted comparator and shunt
(`function --samples 0`) ends on code 30 with V2 0.87 mV below the target, as with the
comparator's schematic (code 30, 0.86 mV below). Over 16 seeds at tt the extracted comparator's
offset has a sigma of 0.80 mV and the schematic's 0.86 mV.

## Drawn clamp

The coarse clamp is drawn by `layout/clamp.py` in the same way as the shunt, from the shared
helpers in `layout/draw.py`. `make layout` writes `build/gds/clamp.gds`, extracts it into
`build/extracted/clamp.spice` and moves its small couplings to ground in
`build/extracted/clamp_grounded.spice`. `make picture` draws `doc/clamp_layout.png`.

![Drawn clamp](doc/clamp_layout.png)

From the bottom up, the block contains one row of 40 um rhigh units (Xrs, 25 units at the left
end, and Xrl, 35 units, with two dummies at each end tied to vss), the inverter's PMOS row (Xpi
and its copy Xpf side by side in the same orientation, in one well on v1), Xp1 in a well of its
own on a, the NMOS row (Xn1, Xfs, Xed and Xen), and the three MIM capacitors. The sense devices
sit at the left end of their rows, directly over Xrs, so that the clamp level tracks the
resistor's spread. Xrp (two 29 um rppd units) and the bypass device Xmb stand beside the NMOS row,
whose 50 um Xen sets its height. The NMOS row's taps are as tall as Xen, so that no part of its
Activ lies more than 8.24 um from a tie (LU.b allows 20 um; `make taps`). Each MOS row is covered by one thick-oxide marker, because the
devices' own markers 0.8 um apart would break TGO.e.

Xmb (ten 20 um fingers) carries 2 mA in its own substrate ring at the right end of the NMOS row,
about 60 um from the sense transistors. Each of its source and drain strips has a 0.4 um Metal2 finger over it with a via every
0.6 um. The drain fingers run down into a 2 um byp bus and the source fingers up into a 2 um vss
bus, and both buses leave the ring to the right, where their port labels sit. The kit's tech
LEF allows 2 mA/um on Metal2 and 0.4 mA a Via1 cut, so a bus carries half of its limit and a
finger's 0.4 mA is spread over 33 cuts. The gate climbs over the vss bus and the ring on Metal3.

| Figure | Value |
|---|---|
| Area (clamp.area_um2) | 19,291 um² (103.2 by 186.9 um) |
| Wiring capacitance in the netlist that the benches simulate (clamp.wiring_fF) | 534 fF |
| g, the bypass gate (beside Xcc's 3 pF and Xcg's 0.6 pF) | 62.7 fF |
| v1 | 58.7 fF |
| byp | 38.9 fF |
| e | 26.3 fF |
| b | 18.2 fF |
| a | 11.2 fF |
| h | 8.5 fF |
| f | 4.0 fF |

The net figures are sums over each net's capacitors in Magic's netlist, couplings included. Node f must rise within a 2 mA edge, so that the
start pull-down lets go of g. With Xed drawn gate up, f climbed past the 50 um Xen and carried
11.2 fF, and V1 with 2 mA into the clamp alone peaked 94 mV above the schematic at tt. Xed is now
drawn drain up, which keeps f in one channel.

`signoff/clamp.toml` holds the clamp's DRC, its LVS against `circuits/clamp.spice`, one row on
the clamp alone and one planted layout fault (the NMOS row without its thick-oxide cover, which
DRC finds). The row v1_alone is the highest V1 when 2 mA with a 100 ns edge drives the clamp and
the rectifier's 10 pF from an empty rail (benches/clamp_alone.sp), limited to 3.0 V as v1_clamp is
on the whole circuit.

In the sign-off run of commit 934bf41 (`signoff run signoff/clamp.toml`) the clamp passed DRC and
LVS, caught the fault (TGO.e), and gave the following V1 peaks on the clamp alone. The
schematic figures come from `signoff sim signoff/clamp.toml clamp_alone --schematic` without the
estimated wire loads.

| Corner | Extracted (V) | Schematic (V) |
|---|---|---|
| tt | 2.218 | 2.186 |
| ss_cold | 2.476 | 2.444 |
| ss_hot | 2.112 | 2.079 |
| ff_cold | 2.177 | 2.156 |
| ff_hot | 1.932 | 1.900 |

The whole circuit was also run with the extracted clamp (a scratch configuration that adds the
clamp's extracted netlist to `signoff/parcel.toml`, as the shunt's is) and, through
`signoff/parcel.toml` itself, with the schematic without its wire loads.

| Row | Case | Extracted clamp | Schematic clamp |
|---|---|---|---|
| v1_clamp | tt | 2.371 V | 2.344 V |
| v1_clamp | ss_cold | 2.558 V | 2.501 V |
| clamp_pm | tt, 50 uA and 2 mA | 94.7 and 94.6 deg | 94.6 and 94.2 deg |
| clamp_pm | ss_cold, 50 uA and 2 mA | 94.1 and 94.5 deg | no operating point, and 94.1 deg |
| start_clamp_share | tt, 50 uA into 60 kOhm | 5.08 % | 4.57 % |
| start_v1_slope | tt, 50 uA into 60 kOhm | 3.01 V/us | 3.02 V/us |

At ss_cold and 50 uA the clamp_stability bench then found no live operating point on the
schematic nor on an earlier extraction. Both stability benches now fall back, where no start
point converges, on a copy of the run's deck with every node's voltage at the end of a 300 us
start from an empty rail as a nodeset (`benches/live_deck.sh`), and the sign-off run gives every
case a figure. In that run the clamp takes 17.5 % of a 50 uA start at ss_hot with the drawn clamp,
against 5.6 % with the schematic, which is listed in `signoff/pending`.

## Drawn series path

The series path is drawn by `layout/series.py` in the same way as the shunt, from the helpers in
`layout/draw.py`, and `make layout` builds, extracts and grounds it into
`build/extracted/series_grounded.spice` beside the shunt's. `make picture` draws
`doc/series_layout.png` from the built GDS.

![Drawn series path](doc/series_layout.png)

From the bottom up: the two rhigh resistors as one row of 17 um units (five for Xrs2, ten for Xrs1,
a dummy on vss at each end), the NMOS rows of the start-up current, of the bias and edge path and
of the gap logic, a row with the latch's and the set enables' small capacitors, then one PMOS row
for each well net (V2, limited, the switched well, and two on V1), and the large capacitors on top.
Each PMOS row has a well of its own tied to its bulk net. The matched devices are arranged as
follows:

| Ratio | Arrangement, left to right |
|---|---|
| Xmo to Xmd (700) | dummy, Xmo (6 fingers), dummy, Xmd, dummy, Xrep, Xmo (5 fingers), dummy. Every finger of Xmo and Xrep is 23 um by 1 um, and Xmd sits at the centroid of the twelve fingers. |
| Xms to Xmr (400) | dummy, Xms (5 fingers), dummy, Xmr2, Xmr, Xmr3, dummy, Xms (5 fingers), dummy. Xmr is in the middle, its two copies beside it. |
| bias_ref mirror | Xrbs, Xal2, Xnie, Xnie2, Xnb0, Xnib, Xnie3, Xrk, Xarbs in one group with no tap inside, the diode Xnb0 in the middle. |

The dummies have every terminal on their row's well, and LVS drops them. The tracks of the fast
nets (the latch, its requests and the set enables) lie at one edge of every channel, and those of
the nodes that hold a sample or carry a few nA (bias_ref, sink_gate, iref_gate, cascode and the
replica sense nodes) at the other edge, each group apart from the rest by a supply track or a spare
one. The quiet nets' Metal3 spines keep four grid places free on each side.

The series path covers 55,428 um² (figure series.area_um2), 147 by 377 um. Magic's extraction
holds 1,285 fF of wiring capacitance in all (figure series.wiring_fF). The nets that matter
carry mirror 171 fF (beside Xcb's 6 pF), limited 131 fF, cascode 99 fF (beside Xccas's 2 pF), latched 56 fF,
latched_bar 92 fF, bias_ref 41 fF, held 34 fF, iref_gate 24 fF, the replica sense nodes 20 to
23 fF, armed 19 fF and ready 16 fF. `signoff/series.toml` holds the DRC, the LVS against
`circuits/series.spice`, one row on the series path alone (series_limit: 30 to 41 uA between V1
at 2.0 V and V2 at 1.20 V, with iref and ref_ok from the shunt's schematic, `benches/series_alone.sp`)
and two planted faults: the tap above the middle of the replica group left out, which DRC finds
as LU.a, and Xmo a finger short in the schematic and the drawing, which takes series_limit out of
its budget at ss_cold. `signoff run signoff/series.toml` gave SIGNOFF PASS, with a series limit of
35.5 uA at tt, 31.0 at ss_cold, 32.0 at ss_hot, 40.4 at ff_cold and 40.1 at ff_hot.

In the whole circuit with the extracted series path (signoff sim of steps, 50 uA into 600 kOhm),
gap is asserted 0.1 us later than with the schematic, and the second of two gaps 1.5 us apart is
latched 4.5 us after it starts at tt (1.7 us with the schematic) and is missed at ss_cold. The
replica sense nodes and armed carry ten times the wire load that the schematic estimated, so the
replica path arms and trips more slowly.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, OSDI and
the Icarus co-simulation library (`ivlng`), Icarus Verilog, OpenVAF (which compiles the model),
Magic (which `signoff extract` runs), OpenROAD-flow-scripts under `$FLOW_HOME` with the
ihp-sg13g2 platform, Yosys and OpenROAD, KLayout and a Python with its `klayout.db` module for the
layout script (`$PYTHON_EXE`, or else `python3`), Python 3 with numpy, scipy and pytest
(matplotlib too for `make datasheet`), and the sign-off tool `signoff`, which the project needs
and does not contain. The last line that `signoff run` prints is
its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
`signoff/pending`.

Run the main job, the whole circuit with the trim search at the typical corner, which prints V2's
error after the search (`v2_error_mv`) and the code found (`code_found`):

    make function

Run the tests, the unit tests, the drawn blocks, the latch-up reach of their taps and then the
whole sign-off (`signoff/shunt.toml`, `series.toml`, `clamp.toml` and `comparator.toml`, then
`signoff/parcel.toml`):

    make test

`make taps` (`layout/tap_reach.py`) measures, in each drawn block, the farthest part of N+ Activ
in the substrate from a substrate tie and of P+ Activ in an N-well from a well tie, and fails a
block where either is over the 20 um of the kit's latch-up rules (LU.b, LU.a). The kit's rule
deck, which signoff runs, flags only an Activ shape with no tie within 20 um of any of its parts.
In the sign-off run named in the results it gave 19.88 um (LU.b) and 9.41 um (LU.a) in the shunt, 10.20
and 14.22 um in the series path, 8.24 and 3.91 um in the clamp, and 18.20 and 13.16 um in the
comparator.

Each configuration's output is kept in `build/signoff-logs/`. After the pending list, the target
prints again every failed check and every failed item that is not on the pending list, and the
five verdicts, so that the last lines of a CI log say what failed.

`.ci/run` installs the Python packages and runs `make test`. `make datasheet RUN_SPEC=...
RUN_NAME=...` draws the datasheet's plots and writes its results table from the spec folder of a
sign-off run (`build/signoff/parcel/spec` after `make test`). The review runs that are too long or
too narrow for CI are make targets (`reference`, `code-step`, `vtarget-sweep`, `seeds`,
`gap-checks`, `long-gap`, `near-limit`, `start-handover`, `ripple`, `series-conductance`,
`crossings`), and their recorded results are in
`doc/review_runs.rst`. The crossings run uses `review/crossings.toml`, a configuration without
rows whose corners set each MOS corner against the opposite resistor and capacitor corners.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `clamp`, `series`, `shunt`, `comparator`, and the top `parcel` |
| `rtl/trim_sar.sv` | The trim search logic |
| `logic/` | The logic's self-checking testbench and reset test in Icarus, and its script, configuration and constraints for the stock OpenROAD flow |
| `model/` | The Verilog-A rail model, its fit from block runs, and the model and spread benches |
| `layout/` | One drawing script a block (`shunt`, `series`, `clamp`, `comparator`), the drawing helpers they share (`draw.py`), the latch-up reach of the taps (`tap_reach.py`), the pass that makes each extracted netlist ready for simulation, the picture script and Magic's extraction settings |
| `benches/` | ngspice decks, one a bench, with the shared rig, trim pins and trim prologue, the tag controller and rig of the power-up benches and the power-up bench's probe |
| `measure/` | Loop gain, settling, droop and staircase measurements run after the decks, the table of results and the benches' wall times |
| `signoff/` | The sign-off configurations (the whole circuit and each drawn block), the locked limits and the list of open items |
| `review/` | The configuration of the crossings review run |
| `tests/` | Unit tests of the measurement code, the drawing helpers and the latch-up reach, bench inputs and planted faults |
| `doc/` | The datasheet with its script and plots, design review, design failures and review runs |

## Top-level ports

| Port | Direction | Level | Use |
|---|---|---|---|
| v1 | in | up to 3.0 V | Rectifier output |
| v2 | out | 1.20 V | Regulated rail, supply of the comparator and logic |
| vss | | 0 V | Ground |
| vtarget | in | 1.20 V | Trim target pin, driven during the search |
| cmp_clk | in | V2 | Comparator clock, from the logic |
| cmp_out | out | V2 | Comparator decision, high when V2 is above vtarget |
| t0..t4, th | in | V2 | Trim pins, high shorts the segment; driven by inverters from the code, so a code bit of one raises V2 |
| byp_clamp | | V1 | Drain of the clamp's bypass device; tie to v1 |
| byp_shunt | | V2 | Drain of the shunt's bypass device; tie to v2 |

The bypass drains are pins of their own so that a testbench can insert an ammeter or a loop probe.

## Trim logic

| Input | Priority | Action |
|---|---|---|
| rst_n low | 1 | Asynchronous reset to a safe code 100 mV below mid (trim 00110, th 0) |
| load high | 2 | Copies stored[5:1] to trim and stored[0] to th, at a rising clock |
| start high | 3 | Starts the search from the mid code (trim 10000, th 0) |
| none | 4 | Holds the code |

The search takes three clocks a bit, five trim bits and then th, 18 clocks in all. The comparator
fires half a clock before the end of each bit, 50 us after the code moved at 50 kHz, and a high
cmp_out clears the trial bit. done is high from the end of the search until reset, load or start.
The tag stores the 6-bit code in its own memory and gives it back through load at every power-up,
because flops on V2 lose it whenever the rail collapses.

## Rail model and spreads

`model/parcel.va` is a Verilog-A model of the rail, compiled by OpenVAF at every run, that gives
V2 against input current, load, temperature and trim code. The reference is V_R2(T, code) +
|V_GS6|(T), with V_R2 = v_unit (r2_fixed + code); the shunt adds v_slope ln(I_M8 / 10 uA) +
r_out I_M8 and its own current, and the series path passes the input less its own current, bent
smoothly into its limit. Every parameter has a first- and second-order temperature coefficient.
The model holds only while the rail regulates.

The model bench (`python3 -m model.bench`, a command bench of `signoff/parcel.toml`) fits the
model at the corner it is given from short block runs through the sign-off tool's header and
netlist: the shunt alone (extracted) at -20, 27 and 70 C and codes 0, 32 and 63 over a staircase
of current into V2, and the series path at its limit between held rails at the same three
temperatures. It then trims the model and the whole circuit at 27 C by the same rule and
compares trimmed V2 over the regulation bench's stairs at both loads at the corner's
temperature (agreement_mv, row model_agreement). It also prints the fitted series limit, which
the project's row model_series_limit holds to its budget of 30 to 41 uA. The planted fault
`tests/faults/series_mirror_finger.patch` (Xmo drawn with one finger too few) is run against the
series path's own row series_limit (`signoff/series.toml`), which it takes to 28.2 uA at ss_cold
(`signoff sim signoff/series.toml series_alone --corner ss_cold` on a patched copy, extracted
series path); that row takes seconds where the model bench takes minutes at each corner.

The spread bench (`python3 -m model.spread`) fits the mismatch terms from 16 fixed seeds at tt:
the shunt alone at the mid code (the PTAT pair and R2's mirrors as a relative shift of V_R2, M6
and M7 as a shift of |V_GS6|) and the comparator alone (its offset). It then draws 200 parts from
the model with a fixed seed, and runs the 6-bit search on each with its comparator offset, to give
the untrimmed and trimmed 3-sigma spreads of V2.

## Search logic checks

`logic/sar_bench.sv` is a self-checking Icarus testbench around a behavioural rail (4.4, 5.0 and
5.6 mV a code, offsets that put the target across the trim range and past both ends, 6 us
settling) and comparator (2 mV offset, a 1 mV band where it decides at random with a fixed seed).
It checks the search at every target in sixths of a code, targets on a threshold, a reset at
every clock of a search, start held high, the priority of the inputs, and 18 cycles of search,
power loss with the flops unknown, reset and reload with the same code on the pins
(failures, row logic_bench). `logic/sar_reset.sv` holds the inputs unknown under reset and counts
the output bits that are X or Z during and after reset (unknown_outputs, row logic_reset).
`logic/flow.py` takes `rtl/trim_sar.sv` through the stock OpenROAD flow on the ihp-sg13g2
platform with CORNERS = slow fast, a 5% derate and the 50 kHz clock, then times each corner alone
in OpenSTA (route_violations, slack_slow_ns, slack_fast_ns). The platform's extraction rules hold
one corner only, so the slow and fast corners scale it by 1.11 and 0.89. The planted fault
`tests/faults/sar_load_order.patch` swaps th and trim on load, and sar_bench catches it.

## Power-up

A tag brings PARCEL up from an empty rail with its trim flops lost, so every such start runs at
the safe code until the stored code is loaded. Two benches run the whole circuit with trim_sar
and a tag controller (`benches/tag_power_up.sv`) in Icarus, from the rig in
`benches/tag_rig.inc`. The tag's reset (rst_n) follows V2 at a power-on level of 0.9 V through
one flop on a sampling clock a quarter period before trim_sar's rising edge, and the controller
asserts load as soon as rst_n is high, so trim_sar takes the stored code at the next rising edge.
At 50 kHz the code is on the pins at most 25.2 us after V2 passes 0.9 V: one sampling period to
rst_n, a quarter period to the load edge, and the logic's 200 ns.

`benches/power_up.sp` (row power_up_settle) starts a part whose memory already holds its code,
at every corner, both loads and both steps. A copy of the deck without its logic runs first as a
second ngspice process (`benches/power_up_probe.sh`), because Icarus runs only once in a
process. It finds the code at 27 C with the trim prologue, as wafer test would, and the time
from the step to V2 at 0.9 V at the corner's temperature. The step is then placed so that V2
reaches 0.9 V 0.2 us after a sampling edge, which is the worst phase for this reset path. The
post reads the phase back from the run (reset_lag_us, 1 us at most, or the run fails) and prints
the time from the step until V2 is in 1.15 to 1.25 V for good (settle_us).

`benches/power_cycle.sp` starts with a blank memory, so the controller runs the search once and
stores its code; a gap then takes V2 below the reset level, and the return reloads the code. It
runs at 2 mA on the slow corners, whose untrimmed V2 is highest, and at ff_cold, whose safe code
leaves V2 lowest above the reset level, at both loads (rows power_up_peak, power_up_load and
power_up_safe_code, and the project's rows power_up_reload_code and power_up_stored_code, which
compare the pins after each reload and the code that the search left with the memory's contents,
brought out to the bench).

The safe code leaves V2 below the stored code's rail at tt and the fast corners, by up to 0.18 V
at ff_hot (about 1.02 V when the code is loaded). When the code is loaded, M6 turns off and node
d is held by C1, so M8 would keep the series current while M7's 30 nA alone recharged C1, and V2
would climb at about 7.5 mV/us (the saved-node run of the failing case in `doc/failures.rst`).
The shunt's slew path takes over there: a copy of M6 (Xsl6) against a quarter of M7's current
(Xsla) senses V2 about 50 mV below its reference, and an inverter then closes a switch (Xsls)
that lets a copy of M8 at a 200th of its size (Xsl8) sink from d. M8 then gives up part of the
series current, and in the power-up runs of the sign-off run named in the results V2 climbs
towards 1.14 V at 24 to 37 mV/us at ff_cold and ff_hot and at about 9 mV/us at tt, where
it starts only 0.09 V low. The path lets go 50 mV short of the reference, because a faster
climb lifts r2top by up to 45 mV through the lag of the core's gates and V2 would overshoot, and
M7 takes V2 the rest of the way. The path sinks nothing at rest, in a gap (its source is M8's, which the
gap switch opens) or while d is held low at a start. The same path shortens the start at
the fast corners, where M8 used to catch V2 below its window.

Icarus cannot step back in time, so the co-simulation is set up to never need it. The logic's
outputs leave 200 ns after their clock edge (the d_cosim delay), longer than the bench's time
step, so that d_cosim never cuts an accepted step back to an output inside it. The reset level
and the comparator's output reach the logic through flops on a second clock a quarter period
after the falling edge on which trim_sar fires the comparator, and a quarter period before the
rising edge on which it reads cmp, so each decision is on time and no analog crossing reaches
Icarus. The function bench samples cmp the same way.
