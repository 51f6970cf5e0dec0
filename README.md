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

All figures come from the sign-off run that `.ci/run` made on a clean clone of commit d875402,
with the drawn shunt's extracted netlist (Magic, capacitance only, after `layout/couplings.py`)
in every bench and the clamp, series path, comparator and trim pin drivers as schematics (kit
devices with junction areas and estimated wire loads). The sign-off tool words these rows 'on
the schematic' because not every block is extracted. The verdict of that run is SIGNOFF OPEN:
every miss below stands in `signoff/pending` with its reason; `signoff/shunt.toml` gave SIGNOFF
PASS in the same run.

| Row | Limit | Worst result (corner) | Status |
|---|---|---|---|
| function_typical | -15 to 15 mV | -0.89 mV (tt) | met |
| function_corners | -50 to 50 mV | -2.09 mV (ff_cold) | met |
| residual | -15 to 15 mV | -5.55 mV (tt, seed 3 of 8) | met |
| v2_trimmed_low | 1.15 V or more | 1.175 V (ff_hot, 600 kOhm) | met |
| v2_trimmed_high | 1.25 V or less | 1.200 V (ss_cold, 600 kOhm) | met |
| bias_current | 2 uA or less | 1.05 uA (tt) | met |
| shunt_pm | 45 deg or more | 88.7 deg (ss_cold, 2 mA, 600 kOhm), DC phase 0 at every run | met |
| shunt_ugf | 60 kHz or more | 125.8 kHz (ss_hot, 50 uA, 60 kOhm) | met |
| clamp_pm | 45 deg or more | 91.7 deg (ss_cold, 2 mA) | met |
| step_settle | 60 us or less | 80.96 us (ss_cold, 50 uA, 60 kOhm); 16 of 20 runs met | missed |
| step_peak | 1.30 V or less | 1.492 V (ss_cold, 2 mA, 600 kOhm); 10 of 20 runs met | missed |
| gap_droop | 75 mV or less | 50.9 mV (ss_hot, 50 uA) | met |
| v1_clamp | 3.0 V or less | 2.386 V (ss_cold) | met |
| startup | 1.15 to 1.25 V | 1.174 V (ff_hot) to 1.197 V (ss_cold) | met |
| model, spread, logic and flow rows | | not built yet | pending |

Rows of the project (signoff/parcel.toml):

| Row | Limit | Worst result (corner) | Status |
|---|---|---|---|
| ctat_loop_pm | 45 deg or more | 64.4 deg (ff_hot), from the ringing after 5 fC into yc | met |
| core_loop_pm | 45 deg or more | 70.9 deg or more at every corner (no ringing above 1 %, so a lower bound) | met |
| reference_at_rest_regulation | 2 mV or less | 0.355 mV (ff_cold, 600 kOhm) | met |
| reference_at_rest_gap | 2 mV or less | 0.011 mV (ss_hot, 50 uA) | met |
| core_ready | 0.8 V or less | core settled at V2 = 0.680 V (ss_cold) | met |
| ctat_ready | 0.8 V or less | yc settled at V2 = 0.755 V (ss_cold) | met |
| own_current_low_input | 2 uA or less | 0.946 uA (ff_hot, code 63); 0.633 to 0.946 uA at codes 0 and 63 | met |

The worst figure of every row at every corner it names, from the same run (written by
`python3 -m measure.results signoff/parcel.toml build/signoff/parcel/spec/values.csv`; 'no
figure' marks a row whose bench is not built yet):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_typical | -15 to 15 mV | -0.888 |  |  |  |  |
| function_corners | -50 to 50 mV | -0.888 | -0.103 | -1.22 | -2.09 | -1.191 |
| residual | -15 to 15 mV | -5.552 |  |  |  |  |
| v2_trimmed_low | at least 1.15 V | 1.194 | 1.197 | 1.188 | 1.184 | 1.175 |
| v2_trimmed_high | at most 1.25 V | 1.199 | 1.2 | 1.193 | 1.188 | 1.184 |
| bias_current | at most 2 uA | 1.047 |  |  |  |  |
| shunt_pm | at least 45 deg | 89.26 | 88.69 | 89.46 | 89 | 89.47 |
| shunt_ugf | at least 60 kHz | 156.3 | 135.9 | 125.8 | 205.3 | 179.6 |
| clamp_pm | at least 45 deg | 91.68 | 91.67 | 91.75 | 91.67 | 91.81 |
| step_settle | at most 60 us | 57.52 | 80.96 (missed) | 55.56 | 57.21 | 41.57 |
| step_peak | at most 1.3 V | 1.37 (missed) | 1.492 (missed) | 1.41 (missed) | 1.336 (missed) | 1.296 |
| gap_droop | at most 75 mV |  |  | 50.86 |  |  |
| v1_clamp | at most 3 V | 2.172 | 2.386 | 2.307 | 2.136 | 1.994 |
| startup | 1.15 to 1.25 V | 1.194 | 1.197 | 1.188 | 1.184 | 1.174 |
| model_agreement | at most 8 mV | no figure | no figure | no figure | no figure | no figure |
| untrimmed_spread | at most 60 mV | no figure |  |  |  |  |
| trimmed_spread | recorded mV | no figure |  |  |  |  |
| logic_bench | at most 0 count | no figure |  |  |  |  |
| logic_reset | at most 0 count | no figure |  |  |  |  |
| flow_route | at most 0 count | no figure |  |  |  |  |
| flow_slack_slow | at least 0 ns | no figure |  |  |  |  |
| flow_slack_fast | at least 0 ns | no figure |  |  |  |  |
| ctat_loop_pm | at least 45 deg | 70.9 | 70.9 | 69.83 | 70.9 | 64.37 |
| core_loop_pm | at least 45 deg | 70.9 | 70.9 | 70.9 | 70.9 | 70.9 |
| reference_at_rest_regulation | at most 2 mV | 0.08232 | 0.1509 | 0.03652 | 0.3546 | 0.02717 |
| reference_at_rest_gap | at most 2 mV | 0.005841 |  | 0.01089 |  |  |
| core_ready | at most 0.8 V | 0.5827 | 0.6799 | 0.6299 | 0.5303 | 0.56 |
| ctat_ready | at most 0.8 V | 0.6751 | 0.755 | 0.7062 | 0.6439 | 0.716 |
| own_current_low_input | at most 2 uA | 0.7842 | 0.6674 | 0.7349 | 0.8548 | 0.9463 |

Recorded figures of the same run: the margin at 5 uA into 600 kOhm is 67.2 to 76.1 deg at 34.3
to 40.4 kHz; the gap asserts exactly once in every input gap and at every step down of the steps
bench (gap_edges_max = 1 at all 20 runs); ref_ok rises 13.7 to 38.5 us after the first step from
an empty rail. The step peaks come from the start-up at ss_cold and from the return after a 50 us
gap at 600 kOhm, where the hold gate releases node d late; on the schematic the tt runs peaked at
1.243 to 1.304 V (steps bench at tt on the schematic without its wire loads, outside the
sign-off run). A run of the bias bench at every
corner on commit 02413ec, outside the sign-off run and on the schematic, gives an own current of
0.92 to 1.23 uA and a series limit of 31.3 (ss_cold) to 40.4 uA (ff_cold).

The review runs (reference over temperature, code step, target sweep, seeds, gap checks, ripple,
series conductance, crossings) are in `doc/review_runs.rst`, made on the schematic before the
shunt was drawn, and the design failures met on the way in `doc/failures.rst`.

CPU time of the benches in the same run (single-threaded ngspice runs, from the run folders' file
times): stability 67.4 min over 20 runs, steps 33.6 min over 20, function 15.1 min over 13, gap
5.1 min over 4, regulation 4.9 min over 10, reference_loops 3.5 min over 5, startup 2.9 min over
5, clamp 2.0 min over 5, reference_start 1.9 min over 5, own_current 1.9 min over 10,
clamp_stability 1.9 min over 10, bias 0.1 min; 140 CPU minutes in all, about twice the
schematic's, since the extracted shunt adds the nodes of its 365 unit resistors. The whole of
`.ci/run` took 17.6 minutes of wall time on 8 cores.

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
are folded into 5 um fingers, and the gap nets' tracks lie apart from the rest. Every net that
a bench reads or steers is labelled in the top cell from one list in the script.

The shunt covers 69,760 um² (figure shunt.area_um2 of the sign-off run named in the results).
Magic's extraction of that layout (`make layout` in the same run) holds 2,728 fF of wiring
capacitance in all, couplings counted once; the hold gate's nodes q and h carry 7.9 and 9.7 fF, x
16.2 fF, node d 79.7 fF (beside C1's 4 pF), the top of R2 76.1 fF, gp 50.8 fF, gn 71.9 fF and ref_ok
56.9 fF. `signoff/shunt.toml` holds the shunt's DRC, its LVS against `circuits/shunt.spice`, one row
on the shunt alone (trim_margin: 1.20 V lies 8 codes or more inside the trim range at every corner,
benches/shunt_alone.sp on the extracted netlist) and one planted layout fault (a PMOS well drawn
tight around its taps, which DRC finds). In the sign-off run named in the results it passed DRC and
LVS, caught the fault, and gave a trim margin of 13.3 codes at worst (ff_hot; 30.4 at tt, 16.2 at
ss_cold, 17.5 at ss_hot, 14.2 at ff_cold).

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

Run the tests, the measurement code's unit tests, the drawn shunt and then the whole sign-off
(`signoff/shunt.toml`, then `signoff/parcel.toml`):

    make test

`.ci/run` installs the Python packages and runs `make test`. `make datasheet RUN_SPEC=...
RUN_NAME=...` draws the datasheet's plots and writes its results table from the spec folder of a
sign-off run (`build/signoff/parcel/spec` after `make test`). The review runs that are too long or
too narrow for CI are make targets (`reference`, `code-step`, `vtarget-sweep`, `seeds`,
`gap-checks`, `ripple`, `series-conductance`, `crossings`), and their recorded results are in
`doc/review_runs.rst`. The crossings run uses `review/crossings.toml`, a configuration without
rows whose corners set each MOS corner against the opposite resistor and capacitor corners.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `clamp`, `series`, `shunt`, `comparator`, and the top `parcel` |
| `rtl/trim_sar.sv` | The trim search logic |
| `logic/` | The logic's self-checking testbench and reset test in Icarus, and its script, configuration and constraints for the stock OpenROAD flow |
| `model/` | The Verilog-A rail model, its fit from block runs, and the model and spread benches |
| `layout/` | The drawn shunt's script, the pass that makes its netlist for simulation, the picture script and Magic's extraction settings |
| `benches/` | ngspice decks, one a bench, with the shared rig, trim pins and trim prologue, and the tag controller of the power-up bench |
| `measure/` | Loop gain, settling, droop and staircase measurements run after the decks, and the table of results |
| `signoff/` | The sign-off configurations (the whole circuit and the drawn shunt), the locked limits and the list of open items |
| `review/` | The configuration of the crossings review run |
| `tests/` | Unit tests of the measurement code, bench inputs and planted faults |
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
