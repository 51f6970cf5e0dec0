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

All figures come from schematic simulations (kit devices with junction areas and estimated wire
loads; no layout is drawn yet) in the sign-off runs that `.ci/run` made on clean clones of commits
a0129e7, fb8ebcf and 2e5fed5, which gave the same table. The verdict of that run is SIGNOFF OPEN:
every miss below stands in `signoff/pending` with its reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical | -15 to 15 mV | -0.75 mV at tt | met |
| function_corners | -50 to 50 mV | -19.8 (ff_cold) to -0.75 mV over the five corners | met |
| residual | -15 to 15 mV | -5.1 to +1.2 mV over 8 mismatch seeds at tt | met |
| v2_trimmed_low | 1.15 V or more | 1.179 V or more, except 0.951 V on the 5 uA stair at ff_hot, 600 kOhm | missed |
| v2_trimmed_high | 1.25 V or less | 1.222 V at worst | met |
| bias_current | 2 uA or less | 0.963 uA at tt | met |
| shunt_pm | 45 deg or more | 86.6 to 89.5 deg at 60 kOhm; not defined at 600 kOhm (right-half-plane pole of the opened loop) | not met |
| shunt_ugf | 60 kHz or more | 122 to 310 kHz in 19 of 20 runs; the ss_cold run at 50 uA, 600 kOhm stops | not measured everywhere |
| clamp_pm | 45 deg or more | 91.3 to 102.3 deg | met |
| step_settle, step_peak | 60 us, 1.30 V | every run stops with 'timestep too small' at the first input gap | not measured |
| gap_droop | 75 mV or less | 65.0 mV at 2 mA, ss_hot; at 50 uA V2 had not settled before the gap | not measured everywhere |
| v1_clamp | 3.0 V or less | every run stops with 'timestep too small' when the input drops to 5 uA | not measured |
| startup | 1.15 to 1.25 V | 1.176 to 1.209 V, except 0.951 V at ff_hot | missed |
| model, logic and flow rows | | not built yet | pending |

The review runs (reference over temperature, code step, target sweep) are in
`doc/review_runs.rst`, and the design failures met on the way in `doc/failures.rst`.

CPU time of the benches in one full sign-off run (single-threaded ngspice runs, from the run
folders' file times, commit a0129e7's circuits): stability 24.4 min over 20 runs, steps 4.9 min
over 20 runs (each stopping early), function 4.1 min over 13 runs, regulation 2.4 min over 10,
gap 1.2 min, startup 1.1 min, clamp_stability 0.8 min, clamp 0.7 min, bias under 0.1 min; 39.5
CPU minutes in all, about 6 minutes of wall time on 8 cores.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the
Icarus co-simulation library (`ivlng`), Icarus Verilog, Python 3 with numpy and pytest, and the
sign-off tool `signoff`. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in `signoff/pending`.

Run the main job, the whole circuit with the trim search at the typical corner, which prints V2's
error after the search (`v2_error_mv`) and the code found (`code_found`):

    make function

Run the tests, the measurement code's unit tests and then the whole sign-off:

    make test

`.ci/run` installs the Python packages and runs `make test`. The review runs that are too long or
too narrow for CI are make targets (`reference`, `code-step`, `gap-checks`), and their recorded
results are in `doc/review_runs.rst`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `clamp`, `series`, `shunt`, `comparator`, and the top `parcel` |
| `rtl/trim_sar.sv` | The trim search logic |
| `benches/` | ngspice decks, one a bench, with the shared rig, trim pins and trim prologue |
| `measure/` | Loop gain, settling, droop and staircase measurements run after the decks |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code, bench inputs and planted faults |
| `doc/` | Design review, design failures and review runs |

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
