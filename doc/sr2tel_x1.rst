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

.. list-table::
   :header-rows: 1
   :widths: 15 12 33 40

   * - Pin
     - Direction
     - Function (CLK high)
     - Use
   * - D
     - input
     -
     - single-rail data, changed only while CLK is low and held for delta
       after CLK rises
   * - CLK
     - input
     -
     - precharge while low, evaluation while high
   * - Y
     - output
     - ``CLK``
     - true rail of the output pair, first to rise for D = 1
   * - Y_N
     - output
     - ``CLK``
     - false rail of the output pair, first to rise for D = 0
   * - VDD
     - supply
     -
     - supply
   * - VSS
     - supply
     -
     - ground, two rails that the grid above joins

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
     - 0.15 / 0.55, 0.15 / 0.55
     - sets delta with the second inverter
   * - MN13, MP9
     - delay stage, second inverter
     - 0.15 / 0.55, 0.30 / 0.55
     - its pMOS drives the rising edge of DELAY2, which carries delta
   * - MN14, MP10, MN15, MP11
     - delay stage, buffers
     - 0.30 / 0.13, 0.50 / 0.13
     - give CLKD a sharp edge into both CLKD branches

The cell has 26 devices. The true rail is placed in the lower row and the
false rail in the upper row, as in the other cells. The delay stage is placed
at the left end of the cell, with the two long-channel inverters in the lower
row and the two buffers above them in the upper row, so that CLKD is made
between the two rails. The data inverter is placed in the upper row next to
the false rail, which keeps D_N, an evaluation input, short. With each rail as
wide as the false rail of TEL_AND2, this fits about 12 sites (5.76 um). The
layout is not drawn yet, so the placement is a plan.

Delay stage
-----------

The stage is four inverters. The first two have 0.55 um channels and set the
delay, and the last two are minimum-length buffers that give CLKD an edge as
sharp as the CLK edge, so that the late rail evaluates as fast from CLKD as
the asserted rail does from CLK. Delta then follows the stage itself. Two
inverters of long channel alone gave a slow CLKD edge, which added about
90 ps of evaluation to the late rail at typ and raised the slow-to-typical
ratio of delta to 1.76.

Long channels were chosen because their delay scales with the corners as
the plan's estimate does (300 ps at typ, 500 ps at slow, a ratio of 5/3).
Delta is 306 ps and 507 ps, a ratio of 1.65. A chain of minimum-length
inverters gave 1.75 in a trial with twelve stages, and a single inverter
with a 1.4 um nMOS gave 1.79.

The delta study changes the channel length of MN12, MP8, MN13 and MP9
together. In a trial at 0.60 um delta was 335 ps at typ and 556 ps at slow.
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
region is not a stable figure. At the slow corner, 30% short of the setup,
it was 121 ps with the testbench's 5 ps step limit and 274 ps with a 1 ps
limit. In a run of that case alone, Y rose to 0.43 of VDD within 300 ps of
the CLK crossing and crossed half of VDD 130 to 280 ps later, depending on
the step limit.

Hold is about 0.77 delta for D falling after a 1 and 0.84 delta for D rising
after a 0. D changing later than the asserted rail's firing never reverses
the order, because the fired rail is not recharged. It only fires the other
rail early and shortens the margin.

Figures
-------

The figures below come from ``ngspice -b benches/sr2tel_sizing.sp``, run on
2026-12-20 on the schematic. They are schematic figures, without the wiring
of the layout, and serve the sizing. The Liberty of the extracted cell comes
later.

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
     - 408.0 / 408.0
     - 664.5 / 664.5
   * - delta, D = 1 / D = 0 (ps)
     - 306.4 / 304.2
     - 506.7 / 503.2
   * - delta for D = 1 less delta for D = 0 (ps)
     - 2.2
     - 3.5
   * - charge from VDD per cycle, D = 1 / D = 0 (fC)
     - 47.507 / 47.514
     - 42.143 / 42.134
   * - charge difference, D = 1 less D = 0 (fC)
     - -0.007
     - 0.009
   * - charge in a cycle whose D falls / rises at its end (fC)
     - 51.103 / 47.388
     - 45.379 / 42.200
   * - setup, D rising (ps)
     - -43.0
     - -64.8
   * - setup, D falling (ps)
     - -49.2
     - -82.0
   * - hold, D falling after a 1 (ps)
     - 234.4
     - 389.1
   * - hold, D rising after a 0 (ps)
     - 254.7
     - 420.3

The late rail crosses at the same time for both values. The asserted rail is
about 2 ps faster for D = 1 at typ and 3.5 ps at slow. D comes from an ideal
source in the testbench, while D_N is driven by the data inverter and dips by
51 mV at the CLK edge (typ). In the block D comes from a latch, so the
difference is to be measured again on the extracted cell. The charge per
cycle is equal for both values within 0.02%. A fall of D costs 3.6 fC at
typ, because the data inverter charges D_N, and a rise costs nothing
measurable.

At the setup and hold, and 30% short of each, the margins are:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Margin, late less asserted rail (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - at the setup, D rising
     - 251.4
     - 421.8
   * - 30% short of it (D 55.9 ps / 84.3 ps after CLK)
     - -44.5, wrong order
     - -59.6, wrong order
   * - at the setup, D falling
     - 243.6
     - 403.2
   * - 30% short of it (D 64.0 ps / 106.6 ps after CLK)
     - 228.0, 0.75 delta
     - 121.3, creeping rail (see above)
   * - at the hold, D falling
     - 245.3
     - 405.8
   * - 30% short of it (D 164.1 ps / 272.3 ps after CLK)
     - 174.9, 0.57 delta
     - 288.4, 0.57 delta
   * - at the hold, D rising
     - 243.5
     - 402.6
   * - 30% short of it (D 178.3 ps / 294.2 ps after CLK)
     - 167.0, 0.55 delta
     - 275.8, 0.55 delta

Late D rising gives the wrong order at 30% short of its setup. Late D falling
keeps the order but can leave the late rail partly risen before its
crossing, so the setup row of the order bench has to judge the level of the
late rail as well as the margin. Both hold cases keep the order and shorten the margin,
as expected of a domino rail that is not recharged.

Work remaining
--------------

- The layout, drawn by a module in ``tel/cells/`` to the placement above, its
  registration and extraction.
- The Liberty at typ and slow with the CLK arcs split by ``when`` on D, and
  the setup and hold of D (rise and fall constraints), with ``if (D)`` specify
  delays in the Verilog.
- The order, delta and charge benches on the extracted cell, with rows for
  setup and hold at their Liberty values and 30% short of each, and a figure
  for the highest level of the late rail before its crossing.
- The rails-swapped fault in the CDL and the generator, and the
  generator-only swap that lvs catches.
- The block's kit latches (sg13g2_dllrq_1 with GATE_N on CLK) ahead of each
  SR2TEL_X1, and the input timing of D against the setup found here.
