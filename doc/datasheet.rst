PARCEL datasheet
================

PARCEL is the supply regulator of a passive UHF RFID tag in IHP SG13G2. It takes the
rectifier's current, anywhere from 5 uA to 2 mA, into node V1 and turns it into the rail V2 at
1.20 V within +/-50 mV. The rail feeds the tag's logic, a load of 60 kOhm or 600 kOhm with its
300 pF storage capacitor, and PARCEL draws about 1 uA of its own.

Regulation is current-mode, in three paths. A coarse clamp at V1 sheds the bulk of the input
current and holds V1 at 3.0 V or less. A series path passes at most 35 uA from V1 to V2, and a
fine shunt at V2 takes whatever the load does not. The shunt has no error amplifier. Its input
device M6 is a subthreshold PMOS with its source on V2 and its gate on the top of the resistor
R2, which carries a PTAT current plus a CTAT share, so the reference is the drop across R2 plus
the V_GS of M6, embedded in the loop. When V2 rises above that reference, M6 lifts the gain node
d and the bypass device M8 draws current from V2. The capacitor C1 from V2 to node d sets the
loop's zero.

The reference spreads by more than the window from part to part, so R2 has a 5-bit trim in
10 mV steps with a half step of 5 mV. The trim logic trim_sar finds the code once, at wafer test,
by a successive-approximation search against a 1.20 V pin. The tag keeps the 6-bit code in its
own memory and gives it back to trim_sar at every power-up.

::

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

During a gap in the input, the series path detects the missing current and opens a switch in
M8's source, so node d and C1 keep their charge and the rail recovers without the start-up
overshoot when the input returns. From an empty rail, a hold keeps node d at ground until V2
passes about 0.9 V, so the series path charges the storage capacitor first. A 0.6 pF capacitor
from V1 to node d moves M8's gate with V1, which rises by 0.7 to 1.2 V when the input crosses
the series limit and falls by as much when it drops below it, so M8 takes or sheds the series
current without waiting for the loop. When the reference steps up, as when the stored code
replaces the safe one at power-up, a slew path sinks a small copy of M8's current from node d
until V2 stands about 50 mV below its reference, so M8 gives up part of the series current and
V2 climbs at 24 to 37 mV/us at the fast corners (power-up runs of the sign-off run named in the
results) instead of the 7.5 mV/us that M7's 30 nA into C1 would allow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Level
     - Use
   * - v1
     - in
     - up to 3.0 V
     - Rectifier output
   * - v2
     - out
     - 1.20 V
     - Regulated rail, supply of the comparator and the tag's logic
   * - vss
     -
     - 0 V
     - Ground
   * - vtarget
     - in
     - 1.20 V
     - Trim target, driven during the search only
   * - cmp_clk
     - in
     - V2
     - Comparator clock, from trim_sar
   * - cmp_out
     - out
     - V2
     - Comparator decision, high when V2 is above vtarget
   * - t0..t4, th
     - in
     - V2
     - Trim pins. A high pin shorts its segment of R2. Each pin is driven through an inverter
       from its code bit, so a code bit of one raises V2.
   * - byp_clamp
     -
     - V1
     - Drain of the clamp's bypass device. Tie it to v1.
   * - byp_shunt
     -
     - V2
     - Drain of the shunt's bypass device. Tie it to v2.

The bypass drains are pins of their own so that a testbench can insert an ammeter or a loop
probe there.

The trim logic runs on V2 and has these ports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - Search clock, 50 kHz
   * - rst_n
     - in
     - Asynchronous reset, active low, to the safe code
   * - start
     - in
     - Starts the search at a rising clock edge
   * - load
     - in
     - Copies stored[5:1] to trim and stored[0] to th at a rising clock edge
   * - stored[5:0]
     - in
     - The code kept in the tag's memory, {trim, th}
   * - cmp
     - in
     - From cmp_out
   * - trim[4:0], th
     - out
     - The code, to t4..t0 and th through inverters on V2
   * - cmp_clk
     - out
     - To cmp_clk, rising half a clock before the end of each bit
   * - done
     - out
     - High from the end of the search until reset, load or start

The inputs act in this order of priority.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Input
     - Priority
     - Action
   * - rst_n low
     - 1
     - Safe code, 100 mV below the mid code (trim 00110, th 0)
   * - load high
     - 2
     - Stored code to trim and th
   * - start high
     - 3
     - Search from the mid code (trim 10000, th 0). A start held high restarts at every clock.
   * - none
     - 4
     - The code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Input current at 600 kOhm
     - 5 uA to 2 mA
   * - Input current at 60 kOhm
     - 30 uA to 2 mA
   * - Load
     - 60 kOhm or 600 kOhm, in parallel with the storage capacitor
   * - Storage capacitor
     - 300 pF MIM capacitor (cap_cmim) on V2
   * - Temperature
     - -20 to 70 C
   * - Trim search
     - 27 C, 50 uA into 600 kOhm, vtarget at 1.20 V, clock at 50 kHz or slower

The testbenches drive V1 from a current source with 100 ns edges into 10 pF, drive vtarget
through 1 kOhm and drive the trim pins through kit inverters (sg13g2_inv_1) on V2. The rows of
the results are held at these corners, except where a row names fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - -20
     - wcs
     - wcs
   * - ss_hot
     - ss
     - 70
     - wcs
     - bcs
   * - ff_cold
     - ff
     - -20
     - bcs
     - wcs
   * - ff_hot
     - ff
     - 70
     - bcs
     - bcs

The storage capacitor moves against temperature, so each process corner meets both ends of it.
The residual error after the search is held on 8 fixed mismatch seeds at tt.

Using PARCEL in a tag
---------------------

Connect byp_clamp to v1 and byp_shunt to v2, place the 300 pF storage capacitor on V2 and run
trim_sar from V2. Drive t4..t0 and th from trim[4:0] and th through one inverter each, drive
cmp_clk from trim_sar's cmp_clk through two inverters, and take cmp from cmp_out. The flops of
trim_sar lose the code whenever the rail collapses, so the tag must give the stored code back at
every power-up.

Power-up
   Hold rst_n low until V2 has passed a power-on level of 0.9 V, and release it through one flop
   clocked a quarter period before trim_sar's rising edge, so that it rises at most one clock
   period (20 us at 50 kHz) after V2 passes the level. The reset puts the safe code on the pins,
   which keeps a part whose code is high below 1.30 V until its own code arrives, and which
   leaves V2 below its window at the fast corners (about 1.02 V at ff_hot). Assert load with the
   stored code on stored[5:0] as soon as rst_n is high. trim_sar takes the code at the next
   rising clock edge, a quarter period later, so the code is on the pins at most 25.2 us after V2
   passes 0.9 V. V2 reaches its window only after the stored code is loaded. The power-up row
   (power_up_settle) holds under exactly this reset path and clock, with V2 passing the level just
   after the flop's clock edge. A slower release, for example through two synchroniser flops on
   the 50 kHz clock, adds its extra delay to the time into the window, and that case is not
   covered by the row. Release load afterwards, and the code is then held.

Trim search at wafer test
   Bring the part up at 27 C with 50 uA into 600 kOhm, drive vtarget at 1.20 V and run the clock
   at 50 kHz. Assert start for one rising clock edge. The search starts from the mid code and
   tries each of the five trim bits and then th for three clocks. The comparator fires half a
   clock before the end of each bit, and a high cmp_out (V2 above vtarget) clears the trial
   bit. After 18 clocks done rises and {trim, th} holds the code, which you write into the
   tag's memory for use as stored[5:0]. The error left is one sided, because the search ends on
   the highest code whose V2 is not above the target.

   The clock can be slower than 50 kHz but not faster. In the code step review run at tt, V2
   needed about 55 us after a code step to settle within 0.5 mV, and the comparator must see it
   settled at each decision.

Results
-------

The table and figures below are written by ``doc/datasheet.py`` from the spec folder of a
sign-off run, whose name is given in them. The sign-off tool calls every transistor figure of
this configuration a schematic figure, because the kit's inverters on the trim pins and the wires
between the blocks are not drawn, so the Source column says what was simulated instead: all four
blocks drawn and extracted. A row marked "no figure" has no figure in that run, because
its bench is not built yet or was not run.

.. include:: datasheet_results.rst

Layout
------

The fine shunt, with its reference, trim ladder and C1, is drawn by a klayout.db script from the
kit's PCells. Its extracted netlist (capacitance only) is simulated in every analog testbench.

.. figure:: shunt_layout.png
   :width: 40%

   The drawn shunt, drawn by ``make picture`` from the GDS that ``make layout`` builds (the
   picture committed with the drawn shunt in commit cd346f8). Layout, not a simulation.

From the bottom up, the shunt holds four rows of unit poly resistors, the PTAT pair as a common
centroid array in its substrate ring, the NMOS row, the PMOS row and the three MIM capacitors.
Its area is given in the project's README.

Limitations
-----------

The figures marked missed in the results table are not met in the run named there. The start
from an empty rail at ss_cold into 600 kOhm peaks above 1.30 V: 1.3245 V on the first start at
50 uA (step_peak) and 1.3314 V on the return of 2 mA with the reload of the stored code
(power_up_peak). The logic on V2 must tolerate these peaks. On a step down to the lowest input,
V2 dips below its window for a short time before it settles; the dip is counted in the settling
figure.

The Verilog-A model (model/parcel.va) holds only while the rail regulates, with the series path
either below or at its limit. Its own current is a constant, so it gives no start-up, and at zero
input it drives V2 slightly negative. It is fitted again at every corner from short block runs,
and its figures in the results table compare it with the whole circuit at that corner.
