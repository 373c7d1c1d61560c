SR2TEL_X1
=========

SR2TEL_X1 turns a single-rail input D into a TEL pair. While CLK is low both
outputs are 0. When CLK rises, the rail that D selects (Y for D = 1, Y_N for
D = 0) rises after the clock-to-rail delay, and the other rail follows after
the cell's own delay stage. Both outputs are high at the end of every
evaluation, so their settled value is CLK whatever D is, and the value lies
only in the order of the two rises. Delta is the delay of the stage and is
the same for both values of D.

A rail that has fired is not recharged while CLK is high. D must therefore be
held for delta after CLK rises. If D changes inside the window, the other
rail fires early and the window shrinks. D must change only while CLK is low,
which is why every single-rail input of the block reaches the cell through a
kit latch that is transparent while CLK is low.

.. include:: pins/SR2TEL_X1.rst

Circuit
-------

Each rail is a footed domino stage as in TEL_INV, with its own dynamic node
(DYN, DYN_N), a pMOS precharge on CLK, a weak keeper pMOS gated by the rail's
output and an output inverter. The true rail pulls DYN down through D or
through the delayed clock CLKD, the false rail pulls DYN_N down through D_N or
CLKD. An inverter makes D_N from D.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rail
     - Evaluates on
   * - Y
     - CLK & (D | CLKD)
   * - Y_N
     - CLK & (D_N | CLKD)

The CLKD branch is a parallel nMOS branch with a CLK footer of its own, as in
the false rail of TEL_AND2. The footer is needed because CLKD stays high for
the stage's fall delay after CLK falls. Without it, the CLKD device would
fight the precharge pMOS at the start of every precharge. With a footer for
each branch, both branches fit one diffusion strip with the dynamic node at
both ends.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Devices
     - Role
     - W / L (um)
     - Reason
   * - MN1, MN3, MN6, MN8
     - CLK footers
     - 0.55 / 0.13
     - one for each branch, on the strip of its branch
   * - MN2, MN7
     - evaluation on D, D_N
     - 0.55 / 0.13
     - the branch width of the false rail of TEL_AND2, which carries the
       same two drains on its dynamic node
   * - MN4, MN9
     - evaluation on CLKD
     - 0.55 / 0.13
     - equal to the data branch, so the late rail discharges as fast as the
       asserted one
   * - MP1, MP4
     - precharge on CLK
     - 0.80 / 0.13
     - as TEL_INV
   * - MP2, MP5
     - keeper on Y, Y_N
     - 0.15 / 0.26
     - the keeper of TEL_INV
   * - MN5, MN10
     - output inverter
     - 0.50 / 0.13
     - the falling output edge comes at precharge and is not timed
   * - MP3, MP6
     - output inverter
     - 0.80 / 0.13
     - drives the rising edge that carries the data
   * - MN11, MP7
     - data inverter
     - 0.50 / 0.13, 0.80 / 0.13
     - D_N must settle before CLK rises, see setup below
   * - MN12, MP8
     - delay stage, first inverter
     - 0.15 / 0.45, 0.15 / 0.45
     - sets delta with the second inverter
   * - MN13, MP9
     - delay stage, second inverter
     - 0.15 / 0.45, 0.30 / 0.45
     - its pMOS drives the rising edge of DELAY2, which carries delta
   * - MN14, MP10, MN15, MP11
     - delay stage, buffers
     - 0.30 / 0.13, 0.50 / 0.13
     - give CLKD a sharp edge into both CLKD branches

The cell has 26 devices. The true rail is placed in the lower row and the
false rail in the upper row, as in the other cells, and the delay stage and
the data inverter at the left end (see Layout).

Delay stage
-----------

The stage is four inverters. The first two have 0.45 um channels and set the
delay, and the last two are minimum-length buffers that give CLKD an edge as
sharp as the CLK edge, so that the late rail evaluates as fast from CLKD as
the asserted rail does from CLK. Delta then follows the stage itself. Two
inverters of long channel alone gave a slow CLKD edge, which added about
90 ps of evaluation to the late rail at typ and raised the slow-to-typical
ratio of delta to 1.76.

Long channels were chosen because their delay scales with the corners as
the plan's estimate does (300 ps at typ, 500 ps at slow, a ratio of 5/3).
On the extracted cell delta is 307.3 ps at typ and 516.6 ps at slow for
D = 1, a ratio of 1.68 (order bench). A chain of minimum-length inverters
gave 1.75 in a trial with twelve stages, and a single inverter with a 1.4 um
nMOS gave 1.79.

The channel length is set so that the extracted cell meets the estimate.
The schematic was sized first at 0.55 um, where delta was 306 ps at typ and
507 ps at slow. The extracted cell at 0.55 um gave 373 ps at typ and 627 ps
at slow, 24% to 25% above the estimate, because of the wiring of the drawn
stage. A scratch extraction at 0.45 um gave 308.6 ps at typ, and the stage
was set to 0.45 um. The extracted cell gives 102.3% to 103.3% of the
estimate for both values of D at both corners, while the schematic at
0.45 um gives 250.3 ps at typ and 411.2 ps at slow (Figures). The wiring
thus adds about 57 ps at typ and 105 ps at slow.

The delta study changes the channel length of MN12, MP8, MN13 and MP9
together. On the schematic, delta at typ is 250.3 ps at 0.45 um, 306.4 ps at
0.55 um and 335 ps in a trial at 0.60 um (411.2 ps, 506.7 ps and 556 ps at
slow).
For a much larger delta, such as an unbalanced block would need, a further
pair of long-channel inverters is inserted ahead of the buffers. The buffers
stay as they are. The release 2 variant SR2TEL_CKD replaces the stage by the
CLKD pin.

Setup and hold of D
-------------------

The setup and hold of D are defined by the margin of the output pair, the
late rail's 50% crossing less the asserted rail's, for the value that D
changes to (setup) or from (hold). A change of D passes while this margin
stays at least 80% of the cell's nominal delta for that value. Times are
taken between the 50% crossings of D and CLK.

Setup is negative at both corners. The dynamic node of the old value's rail
needs some tens of picoseconds of evaluation to fall below the threshold of
its output inverter, so D can still change shortly after the crossing of CLK
without firing that rail. Where D rises too late,
the false rail has already fired and the order is wrong. Where D falls too
late, the true rail is left partly discharged, and its output creeps near the
inverter's threshold before the CLKD branch completes it. The margin in that
region is not a stable figure. With the 0.55 um stage, at the slow corner and
30% short of the setup, it was 121 ps with the testbench's 5 ps step limit
and 274 ps with a 1 ps limit. In a run of that case alone, Y rose to 0.43 of
VDD within 300 ps of the CLK crossing and crossed half of VDD 130 to 280 ps
later, depending on the step limit.

On the schematic, hold is about 0.77 delta for D falling after a 1 and
0.86 delta for D rising after a 0 at both corners (Figures). On the extracted
cell the Liberty gives 0.75 and 0.84 (see Characterisation). D changing
later than the asserted rail's firing never reverses the order, because the
fired rail is not recharged. It only fires the other rail early and shortens
the margin.

Figures
-------

The figures below come from ``ngspice -b benches/sr2tel_sizing.sp``
(``make sr2tel-sizing``), run on 2026-12-20 on the schematic with the
0.45 um delay stage. They are schematic figures, without the wiring of the
layout, and serve the sizing. The figures of the extracted cell are those of
the order bench (Converter, and Setup and hold of D) and of the Liberty
(Characterisation, Figures).

The testbench drives CLK with a 4 ns period and 50 ps edges and loads each
output with 5 fF. D is 1 in the first two cycles, falls 1 ns before the third
CLK rise and rises 1 ns before the fifth. Delays are taken in the fifth cycle
for D = 1 and in the third for D = 0. The charge from VDD is taken over one
cycle, from a CLK rise to the next, which holds an evaluation and the
precharge after it. The setup and hold searches run one evaluation each and
move the change of D by halving steps, ten of them over an 800 ps bracket,
and report the passing end (within 0.8 ps). A further run places the change
30% short of each setup and hold found.

Before the cell is simulated, every figure of the testbench is measured with
the same statements on ideal parts whose answers are closed forms (switched
capacitor rails behind an ideal CLKD line and unequal delays for D_N), and
the run stops if one is more than 2% off. A measurement that finds no
crossing, or a search bracket whose ends do not fail and pass, also stops
the run.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to asserted rail, D = 1 / D = 0 (ps)
     - 101.6 / 103.8
     - 157.8 / 161.3
   * - CLK to late rail, D = 1 / D = 0 (ps)
     - 352.0 / 352.0
     - 569.0 / 569.0
   * - delta, D = 1 / D = 0 (ps)
     - 250.3 / 248.1
     - 411.2 / 407.7
   * - delta for D = 1 less delta for D = 0 (ps)
     - 2.2
     - 3.5
   * - charge from VDD per cycle, D = 1 / D = 0 (fC)
     - 46.773 / 46.781
     - 41.542 / 41.532
   * - charge difference, D = 1 less D = 0 (fC)
     - -0.007
     - 0.009
   * - charge in a cycle whose D falls / rises at its end (fC)
     - 50.370 / 46.654
     - 44.778 / 41.599
   * - setup, D rising (ps)
     - -41.4
     - -62.5
   * - setup, D falling (ps)
     - -37.5
     - -63.3
   * - hold, D falling after a 1 (ps)
     - 193.0
     - 318.0
   * - hold, D rising after a 0 (ps)
     - 213.3
     - 350.0

The late rail crosses at the same time for both values. The asserted rail is
about 2 ps faster for D = 1 at typ and 3.5 ps at slow. D comes from an ideal
source in the testbench, while D_N is driven by the data inverter and dips at
the CLK edge (by 51 mV at typ with the 0.55 um stage). On the extracted cell
the order bench finds the asserted rail 1.4 ps slower for D = 1 at typ and
2.9 ps at slow, and delta 0.4 ps longer at typ and 0.05 ps at slow. The
charge per cycle is equal for both values within 0.02%. A fall of D costs
3.6 fC at typ, because the data inverter charges D_N, and a rise costs
nothing measurable.

At the setup and hold, and 30% short of each, the margins are:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Margin, late less asserted rail (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - at the setup, D rising
     - 201.0
     - 332.1
   * - 30% short of it (D 53.8 ps / 81.3 ps after CLK)
     - -39.6, wrong order
     - -49.5, wrong order
   * - at the setup, D falling
     - 199.1
     - 326.3
   * - 30% short of it (D 48.8 ps / 82.3 ps after CLK)
     - 187.5, 0.76 delta
     - 305.6, 0.75 delta
   * - at the hold, D falling
     - 200.4
     - 328.9
   * - 30% short of it (D 135.1 ps / 222.6 ps after CLK)
     - 146.5, 0.59 delta
     - 239.3, 0.58 delta
   * - at the hold, D rising
     - 198.6
     - 326.3
   * - 30% short of it (D 149.3 ps / 245.0 ps after CLK)
     - 138.3, 0.56 delta
     - 227.0, 0.56 delta

Late D rising gives the wrong order at 30% short of its setup. Late D falling
keeps the order with about 0.75 delta at both corners, as it does on the
extracted cell (75.6% at typ and 75.7% at slow in the setup and hold bench),
and can leave the late rail partly risen before its crossing (see Setup and
hold of D). Both hold cases keep the order and shorten the margin, as
expected of a domino rail that is not recharged.

Layout
------

The cell is 15 sites wide (7.20 by 7.56 um, 54.43 um2) in the
double-height template. The two rails are drawn as the false rail of
TEL_AND2, with CLKD in place of A_N and D (D_N) in place of B_N, and the
upper rail is the lower one mirrored about the VDD rail. The delay stage and
the data inverter are placed at the left end, in both rows.

Metal1 cannot cross the VDD rail, and every inverter output joins its nMOS
and pMOS drains with a Metal1 column that no other Metal1 can pass. Signals
therefore change rows only on GatPoly lines through gaps in the well tap,
and each row carries one more signal on a GatPoly bus just above its
substrate tap (y = 0.22 to 0.35 um, and its mirror). For the bus the nMOS
strips start at y = 0.71 um instead of the 0.48 um of the other cells. An
estimate of 12 sites from the devices alone left out this wiring, which
takes the other three sites.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Line or bus
     - x (um)
     - Connects
   * - CLK line
     - 4.600
     - footers and precharge of both rails. Its pad at 4.455 on the output
       level of the lower row takes CLK to the first delay inverter.
   * - CLKD line
     - 4.060
     - the CLKD branch of both rails. Its pad on the output level of the
       upper row takes CLKD from the second buffer.
   * - DELAY1 line
     - 1.320
     - from a pad beside DELAY1 in the lower row to the gate of the second
       delay inverter in the upper row
   * - D_N line
     - 0.240
     - from a pad beside the data inverter's output in the lower row to the
       bus of the upper row
   * - lower bus
     - 0.715 to 5.485
     - D: the data gate of the true rail, the data inverter and the D pin
   * - upper bus
     - 0.175 to 5.485
     - D_N: the D_N line and the data gate of the false rail

The well tap is cut from the cell edge to x = 0.375, from 1.185 to 1.455 and
from 3.925 to 4.735 um. No tap is left at the cell edge or between the CLKD
and CLK lines, because a piece there would fall below the least Activ area
(Act.d).

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - x (um)
     - lower row
     - upper row
   * - 0.525, 0.780, 1.035
     - data inverter: D_N, gate on the bus, VSS and VDD
     -
   * - 0.875, 1.320, 1.765
     -
     - second delay inverter: DELAY2, gate (L = 0.45 um), VSS and VDD
   * - 1.605, 2.050, 2.495
     - first delay inverter: DELAY1, gate on CLK (L = 0.45 um), VSS and VDD
     -
   * - 2.020, 2.275
     -
     - first buffer, sharing the supply column at 1.765: gate, DELAY3
   * - 2.785, 3.040, 3.295
     -
     - second buffer: VSS and VDD, gate, CLKD
   * - 3.360
     - D and CLK pins
     -
   * - 3.805 to 5.675
     - rail strip: DYN, CLKD, CLK, VSS, CLK, D, DYN
     - rail strip: DYN_N, CLKD, CLK, VSS, CLK, D_N, DYN_N
   * - 6.185 to 6.695
     - output inverter, Y
     - output inverter, Y_N

The data gates of the rails sit one GatPoly space from the second footer,
since they need no pad. The pMOS rows of the rails match TEL_AND2 from the
VDD column at 4.345 to the output inverter. Devices 0.15 um wide are drawn
as the keepers are, on a narrowed strip with their contact columns on wider
Activ, so each long gate is 0.445 um from its contacts.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - Metal2 track x (um)
     - Metal1 strip
   * - D
     - 3.36
     - lower row, from the rail clearance to y = 1.065, on a riser from the
       bus
   * - CLK
     - 3.36
     - lower row, from y = 1.245 up to the CLK wire on the output level
   * - Y, Y_N
     - 6.72
     - over the output column

The D and CLK pins share the first Metal2 track to the right of the first
delay inverter on which both the pin strip and the Metal1 of the D pad
(Cnt.a/2 + M1.c1 either side of the track) stay M1.b clear of that
inverter's supply column. With the 0.45 um stage, a track chosen for the
pin strip alone would be 2.88 um, where the D pad's Metal1 is closer than
M1.b to the column. The rule keeps the track at 3.36 um.

The extracted cell has 10.31 fF of wiring. Of this, Y and Y_N carry
0.89 fF each, DYN 1.50 fF and DYN_N 1.38 fF, because the CLK wire passes over the
lower rail's DYN column and couples to it. These figures come from the
netlist that the full sign-off run (``signoff run signoff/tel.toml``, that
is ``make signoff``, 2026-12-20) extracted, in which drc, lvs, pex and lef pass
for the cell.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Patch in ``tests/faults/``
     - Effect
   * - ``sr2tel_swapped_rails.patch``
     - swaps the output inverters between Y and Y_N in the CDL's device lines
       and in the generator's labels, with the keepers on their own
       inverter's output. The port lists and the LEF pin order stay, so lvs
       passes and only the order row of a testbench can catch it.
   * - ``sr2tel_swapped_rails_layout.patch``
     - the same swap in the generator alone, caught by lvs
   * - ``keeper_contact_sr2tel_x1.patch``
     - removes the only contact of the true rail's keeper gate, caught by lvs
   * - ``rule_spacing.patch``
     - lowers M1.b by one grid step. The wiring levels of the cell are M1.b
       apart, so drc finds M1.b errors in SR2TEL_X1 as well.

Work remaining
--------------

Done:

- The layout, 15 sites wide, and its extraction, with drc, lvs and pex
  passing in the sign-off run.
- The Liberty at typ and slow with the CLK arcs split by ``when`` on D, and
  the setup and hold of D (rise and fall constraints), with ``if (D)`` specify
  delays in the Verilog (see Characterisation).
- The order bench on the extracted cell, with rows for the order, delta,
  the clock-to-rail delays and the charge, and the setup and hold bench at
  the Liberty's setup and hold, interpolated at the bench's own transitions,
  and 30% short of each (see Order bench).
- The sign-off entries of the swapped-rails faults:
  ``sr2tel_swapped_rails``, caught by the row order_wrong_sr2tel, and
  ``sr2tel_swapped_rails_layout``, caught by lvs.
- The block's kit latches (sg13g2_dllrq_1 with GATE_N on CLK) ahead of each
  SR2TEL_X1.

Remaining:

- The setup of D rising. At the Liberty's setup, interpolated at the
  bench's 0.03 ns transitions, the setup and hold bench keeps 79.2% of
  delta at typ and 74.9% at slow against a minimum of 80%. The bench
  measures the second cycle, in which D rising must arrive about 1 ps
  earlier than after a settled state. At slow, the bilinear reading of the
  0.02, 0.15 and 1.0 ns index also lets D change 1.8 ps later at 0.03 ns
  than at 0.02 ns, where the cell itself allows about 0.4 ps more (see
  Order bench). The row is a listed miss (``tel:spec:sr2tel_setup_rise``).
- The setup of D falling at typ. The bench keeps 79.8% of delta (80.1% at
  slow), for the same second-cycle reason. The row is a listed miss
  (``tel:spec:sr2tel_setup_fall``).
- D falling 30% short of its setup keeps the order with 75.6% of delta at typ
  and 75.7% at slow, where the row asks for a wrong order or both rails
  together. The row is a listed miss (``tel:spec:sr2tel_setup_fall_short``).
- The creeping late rail seen at schematic level when D falls just past its
  setup (see Setup and hold of D), which no row measures yet.
- The delta study, which sets the final delta and with it the channel length
  of the delay stage.
