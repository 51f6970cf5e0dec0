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

RESULTS_TABLE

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
