Order bench
===========

The order bench proves the time order of the TEL rails of TEL_INV, TEL_AND2,
SR2TEL_X1 and TEL_DFFR. For every legal input vector it checks that the output rail
that rises first is the one the cell's function selects, and it measures how
far the late rail trails the asserted one. It also gives the loss of delta
through each gate when both asserted inputs arrive together, the delta and
clock-to-rail delays of the converter, and the charge that each cell draws
from VDD in one cycle. signoff runs it as the
``[[bench]]`` named ``order`` on the extracted netlists, at
typ_1p20V_25C and slow_1p08V_125C, and 30 more times at the typical corner
with mismatch.

The deck is ``benches/order.sp``. It simulates every case at once, each cell
instance with its own input sources and its own VDD source, and prints the
50% crossing times and the supply charge of each case. The post script
``python3 -m tel.order`` reads them from the run's log, picks the worst
case of each cell and prints the figures.

Cases
-----

An input pair is asserted as 1 when its true rail rises first. The cell's
function, read from the cell definition, selects the output rail that rises
first: the one that is high while CLK and only the asserted input rails are
high.

.. list-table::
   :header-rows: 1
   :widths: 16 30 38 16

   * - Cell
     - Vectors
     - Arrival of the input pairs
     - Cases
   * - TEL_INV
     - A = 0, 1
     - one pair
     - 2
   * - TEL_AND2
     - (A, B) = (0, 0), (0, 1), (1, 0), (1, 1)
     - aligned; A first by 10% and 20% of delta; B first by 10% and 20% of
       delta
     - 20
   * - SR2TEL_X1
     - D = 0, 1
     - single-rail D, see Converter
     - 2
   * - TEL_DFFR
     - (launched, captured) = (0, 0), (1, 1), (0, 1), (1, 0)
     - one pair, see Flip-flop
     - 4

A skewed pair keeps its own delta and is shifted as a whole, so both of its
rails arrive later by the same time.

Stimulus
--------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - input delta, typ_1p20V_25C / slow_1p08V_125C
     - 300 ps / 500 ps
   * - largest skew between the pairs of TEL_AND2
     - 20% of delta: 60 ps / 100 ps
   * - clock
     - 3 ns period, 1.5 ns high, two cycles
   * - asserted rail of the first pair
     - rises 100 ps after CLK starts to rise
   * - every input rail
     - falls 100 ps after CLK starts to fall
   * - edges (CLK and inputs)
     - 50 ps, linear, 0 to 100%
   * - load
     - 5 fF on each output rail
   * - crossing threshold
     - 50% of VDD, for inputs and outputs
   * - measured cycle
     - the second; the first settles the internal nets (the node between
       the series devices of TEL_AND2 keeps its charge from one cycle to
       the next)
   * - charge window
     - one clock period, from a quarter period before the second CLK rise
   * - time step
     - 10 ps at most

The deck can tell the corner only by its supply. It applies 300 ps of delta
at 1.2 V and 500 ps below 1.14 V. The post script holds the applied delta of
every pair to the corner's estimate within 0.5 ps, and the skew of every
case to its stated fraction, so a supply swept away from a corner, or a
case wired to the wrong skew, stops the run.

The charge is the integral of the current from each case's own VDD source
over the window. It contains everything that the cell and its loads take
from VDD, and none of the charge that the ideal CLK and input sources
deliver.

Measurement
-----------

The deck contains a calibration case made of ideal parts whose answers are
closed forms. Its Y and Y_N are RC stages (10 kohm and 14 kohm into 10 fF)
behind 1 ps steps 230 ps apart, so the late rail trails the asserted one by
230 ps plus 4 kohm times 10 fF times ln 2 (257.7 ps). A current sink draws
20 uA for 1 ns from its supply in the measured cycle (20 fC) and twice that
in the first cycle, and the steps of the first cycle are spaced differently,
so that a figure taken from the wrong cycle or outside the window is far off.
Its input pairs come from the same sources as the cells', with pair B 20% of
delta late. The post script computes the margin, charge, delta and skew of
this case with the same code as for the cells and stops the run if any is
more than 2% from its closed form.

A crossing that is not found leaves its measurement without a value. The
post script then exits with an error that names the case and the rail, and
signoff counts the run as void, so every row of the bench goes unmeasured
and fails. A value that cannot be read, or a closed form that the deck did
not print, stops the post script in the same way. A copy of the deck that
asked for a second crossing after the second CLK rise was run once this way
and gave no value at the typical corner or in any of the 30 samples.

Figures, per cell:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Definition
   * - ``wrong_orders_inv``, ``wrong_orders_and2``
     - cases whose late rail does not cross after the asserted rail (equal
       times count as wrong); ``wrong_orders`` is their sum
   * - ``margin_inv_ps``, ``margin_and2_ps``
     - least over the cases of the late rail's crossing less the asserted
       rail's; ``_pct`` is the same in percent of the applied delta
   * - ``shrink_inv_ps``, ``shrink_and2_ps``
     - greatest over the aligned cases of the input delta less the output
       margin; ``_pct`` in percent of the applied delta
   * - ``charge_inv_V_fc``, ``charge_and2_AB_fc``
     - charge from VDD over one cycle, aligned case of each vector
   * - ``charge_spread_inv_fc``, ``charge_spread_and2_fc``
     - greatest less least of these charges over the cell's vectors
   * - ``margin_CASE_ps``
     - margin of each case

Limits
------

The bench applies each corner's first delta estimate from the plan, 300 ps
at the typical corner and 500 ps at the slow one. The margin and shrink
rows are in percent of that delta, so one limit holds at both corners.

Skew. In a depth-balanced block every gate's input pairs come from the same
level, so the spread between them is the difference between the asserted
rail delays of their drivers. On the extracted TEL_AND2 those range from
81.2 to 117.3 ps at the typical corner and from 124.8 to 184.4 ps at the
slow one (both parallel inputs together against both series inputs
together, see TEL_AND2, Figures), a spread of 36.1 ps and 59.6 ps, which is
12% of delta at each corner. The bench covers up to 20% (60 ps and 100 ps),
which leaves room for wire and fanout differences of one level. The design
review's rail-timing model of the balanced block (Review of the next three
issues) kept its order while the rails stayed within about 60 ps of each
other at the slow corner, and kept only 14 ps of margin at 110 ps, so a
larger spread is a fault of the block, not of the gate. The
rail-timing pass and the delta study must keep every gate inside this
range.

Margin, min 60%. When the output of TEL_AND2 is 1, the asserted output
follows the later asserted input and the late output the earlier late input,
so the output delta is the input delta less the spread (emery-trace
architecture, Encoding).
The largest skew takes 20% of delta. A further 20% is allowed for the
gate's own loss. The second review of the plan (case S1) found 22 to 78 ps lost
a level at the slow corner, at most 16% of 500 ps, and 20% covers its
largest case.
60% is 180 ps at the typical corner and 300 ps at the slow one.

Shrink, max 20%. The same allowance for one gate's own loss, 60 ps at the
typical corner and 100 ps at the slow one. The loss accumulated over the
levels of a block is the delta study's row, not this one.

Wrong orders, max 0, at both corners and in each of the 30 mismatch
samples.

.. list-table::
   :header-rows: 1
   :widths: 34 34 16 16

   * - Row
     - Figure
     - Limit
     - Samples
   * - order_wrong_tel_inv
     - order.wrong_orders_inv
     - max 0
     -
   * - order_wrong_tel_and2
     - order.wrong_orders_and2
     - max 0
     -
   * - order_wrong_mismatch
     - order.wrong_orders
     - max 0
     - 30
   * - order_margin_tel_inv
     - order.margin_inv_pct
     - min 60
     -
   * - order_margin_tel_and2
     - order.margin_and2_pct
     - min 60
     -
   * - order_shrink_tel_inv
     - order.shrink_inv_pct
     - max 20
     -
   * - order_shrink_tel_and2
     - order.shrink_and2_pct
     - max 20
     -

The margins in ps, the margin of TEL_AND2 at (1, 1) aligned and every charge
figure are recorded by rows with ``stretch = true`` and a bound of at least
0, which gate nothing. The charge rows serve the datasheets.

Results
-------

The figures come from ``signoff run build/order/order_probe.toml -j 2
--only spec`` on 2026-12-20, a copy of the sign-off configuration with the
rows of this bench added, on the netlists that signoff extracted from the
current layouts.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - applied delta / largest skew (ps)
     - 300 / 60
     - 500 / 100
   * - wrong orders, TEL_INV / TEL_AND2
     - 0 / 0
     - 0 / 0
   * - least margin, TEL_INV (ps)
     - 299.3 (99.8%)
     - 497.8 (99.6%)
   * - least margin, TEL_AND2 (ps)
     - 236.6 (78.9%)
     - 395.9 (79.2%)
   * - case of the least margin, TEL_AND2
     - (1, 1), A first by 20%
     - (1, 1), A first by 20%
   * - shrink, TEL_INV (ps)
     - 0.7 (0.2%)
     - 2.2 (0.4%)
   * - shrink, TEL_AND2, at (1, 1) (ps)
     - 34.6 (11.5%)
     - 56.9 (11.4%)
   * - charge per cycle, TEL_INV, A = 0 / 1 (fC)
     - 35.133 / 35.133
     - 31.591 / 31.591
   * - charge per cycle, TEL_AND2, (0, 0) / (0, 1) (fC)
     - 40.092 / 40.375
     - 35.810 / 36.039
   * - charge per cycle, TEL_AND2, (1, 0) / (1, 1) (fC)
     - 40.341 / 40.081
     - 36.040 / 35.814
   * - charge spread, TEL_INV / TEL_AND2 (fC)
     - 0.000 / 0.294
     - 0.000 / 0.230

Margin of each TEL_AND2 case, late less asserted output rail (ps):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - (A, B), corner
     - aligned
     - A first 10%
     - A first 20%
     - B first 10%
     - B first 20%
   * - (0, 0), typ
     - 333.3
     - 345.5
     - 362.2
     - 341.8
     - 358.8
   * - (0, 1), typ
     - 296.9
     - 296.9
     - 296.9
     - 297.2
     - 297.3
   * - (1, 0), typ
     - 301.1
     - 301.6
     - 301.5
     - 301.1
     - 301.0
   * - (1, 1), typ
     - 265.4
     - 253.7
     - 236.6
     - 257.4
     - 240.1
   * - (0, 0), slow
     - 553.5
     - 574.2
     - 601.5
     - 568.4
     - 596.3
   * - (0, 1), slow
     - 493.2
     - 493.2
     - 493.2
     - 493.8
     - 494.3
   * - (1, 0), slow
     - 499.6
     - 500.3
     - 500.9
     - 499.6
     - 499.5
   * - (1, 1), slow
     - 443.1
     - 423.1
     - 395.9
     - 428.8
     - 401.0

At (1, 1) with the pairs aligned the gate loses 34.6 ps at the typical
corner and 56.9 ps at the slow one, because the series stack is slow and the
parallel branches fast when both inputs arrive together. With a skew of 20%
the margin is the input delta less the skew to within 4.1 ps, as the
encoding rule says, and at 10% part of the simultaneous-arrival loss
remains. At (0, 0) the window widens by about the skew.
A first by 20% is 3.5 ps worse than B first at the typical corner, because B
is the input next to the footer (see TEL_AND2, Order of the series stack).

Over the 30 mismatch samples at the typical corner no case had a wrong
order. The post logs of those runs give:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure over 30 samples, typ_1p20V_25C
     - least
     - greatest
   * - least margin, TEL_INV (ps)
     - 293.2
     - 303.7
   * - least margin, TEL_AND2 (ps)
     - 231.3
     - 239.2
   * - shrink, TEL_AND2 (ps)
     - 29.1
     - 38.8
   * - charge spread, TEL_INV / TEL_AND2 (fC)
     - 0.003 / 0.075
     - 0.471 / 0.697

The time step is bounded at 10 ps to fit the run time. An earlier form of
the deck with a 4 ns clock, run at 1 ps and at 10 ps, differed by at most
0.35 ps in any crossing, 0.3% in any charge and 0.004 fC in the charge spread
of TEL_AND2. The present deck at 5 ps and at 10 ps differs by at most
0.25 ps, 0.07 fC and 0.009 fC.

Converter
---------

SR2TEL_X1 has a single-rail input, so its two cases differ only in the
value of D. D comes from an ideal source and takes its value 1.125 ns
before the measured CLK rise, early in the low phase, so that the data
inverter switches before the charge window opens. It holds the other value
in the first cycle. The rail that D selects (Y for 1, Y_N for 0) must rise
first, and delta is the late rail's crossing less the asserted rail's. The
clock-to-rail delays are taken from the 50% crossing of CLK. The post
script stops the run if D does not change inside the low phase ahead of the
measured cycle. The cases count in ``wrong_orders`` with those of the gates,
so they are part of the 30-sample mismatch row.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Definition
   * - ``wrong_orders_sr2tel``
     - cases whose rail selected by D does not cross first
   * - ``delta_sr2tel_D_ps``
     - late less asserted rail for D = 0 and 1; ``_pct`` in percent of the
       corner's delta estimate
   * - ``delta_sr2tel_least_pct``, ``delta_sr2tel_greatest_pct``
     - least and greatest of the two, in percent of the estimate
   * - ``delay_sr2tel_D_asserted_ps``, ``delay_sr2tel_D_late_ps``
     - CLK to the asserted and to the late rail
   * - ``charge_sr2tel_D_fc``, ``charge_spread_sr2tel_fc``
     - charge from VDD over one cycle, and the difference of the two

Delta budget. The gate rows of this bench apply the plan's first estimate
(300 ps at typ, 500 ps at slow) at their inputs, and the converter is where
that delta is made. Its delta is therefore held to the estimate, in percent
so that one limit serves both corners. The rows judge the extracted cell,
whose delay stage is sized to the estimate (SR2TEL_X1, Delay stage). The
schematic of the same stage, without the wiring, gives 248.1 to 250.3 ps and
407.7 to 411.2 ps, 81.5% to 83.4% of the estimate (SR2TEL_X1, Figures).

- Least delta, min 95%. A delta below the estimate shortens every margin
  downstream, and the gate rows proved them only at the estimate. 5% is
  left for the converter's own mismatch, which took the schematic's delta
  of the 0.55 um stage down to 97.2% in the worst of 30 samples at typ.
- Greatest delta, max 115%. The drawn delay stage adds the wiring of its
  long-channel inverters, which drive only a few femtofarads, so delta can
  only grow from the schematic's. One step of 0.05 um in their channel
  length moves delta by about 10% (on the schematic at typ, 250.3 ps at
  0.45 um, 306.4 ps at 0.55 um and 335 ps at 0.60 um), so a band of 20%
  always contains one setting of the stage. A longer delta widens the
  window in which the supply current depends on the data.

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Row
     - Figure
     - Limit
   * - order_wrong_sr2tel
     - order.wrong_orders_sr2tel
     - max 0
   * - order_delta_sr2tel_least
     - order.delta_sr2tel_least_pct
     - min 95
   * - order_delta_sr2tel_greatest
     - order.delta_sr2tel_greatest_pct
     - max 115

Delta for each value, the four clock-to-rail delays and the charges are
recorded by stretch rows for the datasheet. Delta for D = 1 is the point of
the second simulation.

A swap of the rails inside the cell (the output inverters of the two rails
trade their output pins, and the port list stays as it is) makes both cases
wrong, so order_wrong_sr2tel catches the sr2tel_swapped_rails fault. With
the fault's patch (``tests/faults/sr2tel_swapped_rails.patch``, schematic and
generator together) signoff's faults check found 2 wrong orders at each
corner on the extracted cell, in the full sign-off run ``signoff run
signoff/tel.toml`` (``make signoff``) on 2026-12-20. With the 0.55 um stage,
a copy of the schematic with only the output inverters swapped gave 2 wrong
orders and deltas of -299.0 and -296.7 ps at typ. The least-delta
row fails too, but only order_wrong_sr2tel is named for the fault.

The figures below come from the full sign-off run, ``signoff run
signoff/tel.toml`` (``make signoff``) on 2026-12-20, on the netlists that
signoff extracted from the current layouts, with the 0.45 um delay stage.
The schematic figures of the same stage are those of the sizing testbench
(SR2TEL_X1, Figures), whose clock and stimulus differ from this bench's.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure, extracted
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - wrong orders
     - 0
     - 0
   * - delta, D = 1 / D = 0 (ps)
     - 307.3 / 306.9
     - 516.6 / 516.6
   * - least / greatest delta (% of the estimate)
     - 102.3 / 102.4
     - 103.3 / 103.3
   * - CLK to asserted rail, D = 1 / D = 0 (ps)
     - 111.4 / 109.9
     - 176.2 / 173.2
   * - CLK to late rail, D = 1 / D = 0 (ps)
     - 418.7 / 416.8
     - 692.8 / 689.8
   * - charge per cycle, D = 1 / D = 0 (fC)
     - 52.993 / 52.545
     - 47.906 / 46.662
   * - charge spread (fC)
     - 0.448
     - 1.244

All three rows pass at both corners. With the 0.55 um stage the extracted
cell gave a delta of 373 ps at typ and 627 ps at slow, 24% to 25% above the
estimate, and missed order_delta_sr2tel_greatest. The stage was then set to
0.45 um (SR2TEL_X1, Delay stage).

Over the 30 mismatch samples at typ no case of the extracted cells had a
wrong order.

Setup and hold of D
-------------------

SR2TEL_X1 takes D at the CLK rise and needs it held until the late rail
has fired. The bench ``sr2tel_setup_hold`` (deck
``benches/sr2tel_setup_hold.sp``, post script ``python3 -m tel.order
--bench setup_hold``) moves one change of D against the second CLK rise and
reads the margin of the output pair, the late rail's 50% crossing less the
asserted rail's. A setup is judged for the value that D changes to, and a
hold for the value it changes from. The margin is given in percent of the
cell's delta for that value, which two cases with D steady measure in the
same run.

A setup is the time by which the 50% crossing of D leads that of CLK, and a
hold the time by which it trails, as in Liberty. The setups are negative, so
D crosses after CLK in every case. 30% short of a setup or hold is the same
time less 30% of its size, which moves D later for a setup and earlier for a
hold. The bench applies the setup and hold of D from the Liberty
(``lib/tel_typ_1p20V_25C.lib`` and ``lib/tel_slow_1p08V_125C.lib``, written
by ``python -m tel.characterise`` on 2026-12-20), interpolated in the 3 by 3
constraint tables at the bench's own transitions. D and CLK are straight
ramps from rail to rail in 50 ps, and the libraries take transition from
20% to 80% of the swing with no derating, so both pins are read at 0.03 ns.
The interpolation is bilinear, as in ``python -m tel.specify``, and a
transition outside the table's index stops it. The deck and the post script
carry the values by corner, and a test computes them again from the
committed libraries and the deck's edge (``tel.order.liberty_setup_hold``)
and fails on a difference of more than 0.005 ps, the rounding of the deck.
A new edge or a new library therefore needs new stated values. The post
script stops the run if D crosses more than 0.5 ps from the stated time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stated value (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - setup, D rising
     - -42.38
     - -68.90
   * - setup, D falling
     - -39.97
     - -68.91
   * - hold, D falling after a 1
     - 230.07
     - 388.39
   * - hold, D rising after a 0
     - 256.27
     - 430.85

Until the values were interpolated, the bench applied the table entries at
0.02 ns on D and CLK (-41.37, -39.87, 230.13 and 257.09 ps at typ, -67.08,
-69.12, 388.75 and 431.51 ps at slow), and before the Liberty gave them,
those of the schematic sizing testbench.

Clock, edges and load are those of the order bench. The time step is
bounded at 2 ps, because a rail left partly discharged near a setup edge
moves with the step. With the 0.55 um stage, the margins at typ at 2 ps and
at 0.5 ps agreed within 0.5 ps, and at slow D falling 30% short of its setup
gave -5.9, -1.8 and -1.7 ps at 5, 1 and 0.5 ps.

At the stated setup and hold, the order must be right and the margin at
least 80% of delta, the share that defines the setup and hold in the sizing
testbench. 30% short of a setup, the order must be wrong or the rails must
fire together, which is taken as closer than 10% of delta. 30% short of a
hold the margin must fall below 80%. A rail that has fired is not recharged
while CLK is high, so a late change of D only fires the other rail early and
cannot reverse the order.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - Row
     - Figure
     - Limit
   * - sr2tel_setup_rise
     - sr2tel_setup_hold.setup_rise_margin_pct
     - min 80
   * - sr2tel_setup_fall
     - sr2tel_setup_hold.setup_fall_margin_pct
     - min 80
   * - sr2tel_hold_fall
     - sr2tel_setup_hold.hold_fall_margin_pct
     - min 80
   * - sr2tel_hold_rise
     - sr2tel_setup_hold.hold_rise_margin_pct
     - min 80
   * - sr2tel_setup_rise_short
     - sr2tel_setup_hold.setup_rise_short_kept
     - max 0
   * - sr2tel_setup_fall_short
     - sr2tel_setup_hold.setup_fall_short_kept
     - max 0
   * - sr2tel_hold_fall_short
     - sr2tel_setup_hold.hold_fall_short_kept
     - max 0
   * - sr2tel_hold_rise_short
     - sr2tel_setup_hold.hold_rise_short_kept
     - max 0

A ``_kept`` figure is 1 where the case still keeps the order (for a setup)
or the margin (for a hold) that it must lose, and 0 otherwise.

The figures below come from ``signoff sim signoff/tel.toml
sr2tel_setup_hold`` with ``--corner typ_1p20V_25C`` and ``--corner
slow_1p08V_125C`` on 2026-12-20, on the netlist of ``make
build/extracted/SR2TEL_X1.spice``. The first column of each corner is the
run at the 0.02 ns table entries, the second at the interpolated values.
The rows give the margin in percent of delta, and the ``_kept`` rows only
whether the case kept its order or margin.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Margin (% of delta), extracted
     - typ, 0.02 ns
     - typ, 0.03 ns
     - slow, 0.02 ns
     - slow, 0.03 ns
   * - at the setup, D rising
     - 82.47
     - 79.22, missed
     - 80.47
     - 74.87, missed
   * - 30% short of it
     - order lost
     - order lost
     - order lost
     - order lost
   * - at the setup, D falling
     - 79.82, missed
     - 79.78, missed
     - 80.05
     - 80.09
   * - 30% short of it
     - 75.69, order kept, missed
     - 75.64, order kept, missed
     - 75.61, order kept, missed
     - 75.67, order kept, missed
   * - at the hold, D falling
     - 80.80
     - 80.79
     - 80.65
     - 80.60
   * - 30% short of it
     - 59.17
     - 59.16
     - 58.58
     - 58.53
   * - at the hold, D rising
     - 80.79
     - 80.60
     - 80.70
     - 80.61
   * - 30% short of it
     - 57.07
     - 56.89
     - 56.82
     - 56.73

At the interpolated values three rows miss on the extracted cell. They
stay as they are and are listed as misses in ``signoff/pending``.

- The setup of D rising, at both corners (79.22% at typ and 74.87% at
  slow). It passed at the 0.02 ns entries only because with the bench's
  50 ps edges D may change about 1 ps later than with 0.02 ns edges.
- The setup of D falling at typ (79.78%, and 80.09% at slow). The miss does
  not come from the transition, because the margin moved by only 0.04% of
  delta when the values were interpolated.
- D falling 30% short of its setup keeps the order with 75.64% of delta at
  typ and 75.67% at slow, as the sizing testbench found on the schematic
  (about 0.75 delta). A late fall of D leaves the true rail partly
  discharged, and the CLKD branch completes it, so the order survives with a
  shorter margin.

To find where the misses come from, copies of the deck (not committed) swept
the change of D in 1 ps steps on the same extracted netlist, with 50 ps and
with 33.33 ps edges (0.03 and 0.02 ns), once as in the bench and once with
the first CLK pulse removed, so that the measured evaluation starts from the
settled state as in the characteriser. The sweeps keep the bench's
tolerances and 2 ps step, not the characteriser's ``reltol=1e-3``, and at
the same time of D their margins differ from the bench's by up to 0.4% of
delta. The setup at 80% of delta below is interpolated linearly between the
two steps around it.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Setup at 80% of delta (ps)
     - typ, 0.02 ns
     - typ, 0.03 ns
     - slow, 0.02 ns
     - slow, 0.03 ns
   * - D rising, second cycle (bench)
     - -41.2
     - -42.2
     - -66.9
     - -67.2
   * - D rising, first evaluation
     - -42.0
     - -43.1
     - -68.1
     - -68.5
   * - D rising, Liberty
     - -41.37
     - -42.38
     - -67.08
     - -68.90
   * - D falling, second cycle (bench)
     - -39.7
     - -39.3
     - -69.1
     - -69.4
   * - D falling, first evaluation
     - -40.4
     - -40.0
     - -70.1
     - -70.5
   * - D falling, Liberty
     - -39.87
     - -39.97
     - -69.12
     - -68.91

Every Liberty value lies on the passing side of the first evaluation, which
is what the characteriser simulates, except the interpolated setup of D
rising at slow. The bench measures the second cycle, after an evaluation of
the old value, and there the setup of D rising is about 1 ps later and the
margin of D falling about 0.2% of delta lower. That shift alone explains the
misses at typ. At slow the setup of D rising moves by 0.3 ps (bench) or
0.4 ps (first evaluation) from 0.02 to 0.03 ns, while the bilinear
interpolation between the 0.02 and 0.15 ns entries moves it by 1.8 ps,
because the table is far from linear over that span. Near the setup of D
rising the margin falls by 3% to 5% of delta per picosecond, so both
effects are large enough to decide the row. The margin of D falling falls by
only 0.34% (typ) and 0.21% (slow) of delta per picosecond, so 30% short of
its setup (12 ps at typ, 21 ps at slow) leaves about 75%, far from a wrong
order.

The holds pass at the Liberty's values at both transitions. With the
0.55 um stage the bench applied the schematic's setup and hold, and the
holds missed on the extracted cell, whose delta was longer than the
schematic's. On the schematic of that stage, D rising at its stated setup
kept only 70% to 74% of delta in this bench, while the sizing testbench
found that setup in a single evaluation from the operating point. A copy of
the deck with the first CLK pulse removed gave 81.6% at typ for the same
case.

The stated values sit at the 80% edge by construction, so the rows at the
setup and hold pass by little where they pass, and a setup stated without a
guard band is as likely to miss as to pass.

Flip-flop
---------

TEL_DFFR's order at a CLK rise is set by the bit it stored in the previous
high phase. The pair (D, D_N) comes from the same sources as the gates'
pairs, with the asserted rail 100 ps after CLK starts to rise and the late
rail delta later. The first high phase stores its value and the second CLK
rise launches it. In the second high phase the pair carries either the same
value, so the charge window sees a steady state, or the other value, so the
window contains a change of the stored bit. The four cases cover every
class of launched and captured bit.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Launched (first high phase)
     - Captured (second high phase)
   * - dffr_0
     - 0
     - 0
   * - dffr_1
     - 1
     - 1
   * - dffr_0_1
     - 0
     - 1
   * - dffr_1_0
     - 1
     - 0

RESET_B is low until 150 ps before the first CLK rise, so no case starts
from the power-up state. The launched bit's rail (Q for 1, Q_N for 0) must
rise first. Delta, the clock-to-rail delays and the charge are taken as for
the converter, and the post script holds the applied delta of the pair in
the measured cycle to the corner's estimate as for the gates, in the order
of the captured bit. The four cases count in ``wrong_orders_dffr`` and
``wrong_orders``, so they are part of the 30-sample mismatch row.

Because the reset stores 0 before the first cycle, the case that stores 0
does not show a capture that never happens. The capture bench below stores
the other value first in every case.

.. list-table::
   :header-rows: 1
   :widths: 36 22 14 28

   * - Row
     - Figure
     - Limit
     - Kind
   * - order_wrong_tel_dffr
     - order.wrong_orders_dffr
     - max 0
     - count
   * - order_delta_tel_dffr_least
     - order.delta_dffr_least_pct
     - min 95
     - % of the estimate
   * - order_delta_tel_dffr_greatest
     - order.delta_dffr_greatest_pct
     - max 115
     - % of the estimate
   * - order_charge_classes_tel_dffr
     - order.charge_classes_spread_dffr_fc
     - max 0.4
     - fC

The deltas (``delta_dffr_0_ps``, ``delta_dffr_1_ps``), the clock-to-rail
delays, ``charge_dffr_0_fc``, ``charge_dffr_1_fc`` and their difference
``charge_spread_dffr_fc`` come from dffr_0 and dffr_1 alone, and the delta
rows above are judged over those two cases. The charge per cycle of each
class is printed as ``charge_dffr_L_C_fc`` (launched bit L, captured bit C),
and ``charge_classes_spread_dffr_fc`` is the greatest less the least of the
four. Its limit of 0.4 fC is the spread of the charge over the data that
the TEL_DFFR document gives at typ (TEL_DFFR, Capture and launch). The
deltas, the clock-to-rail delays and the charges of the four classes are
recorded rows.

On the extracted cell (``signoff sim signoff/tel.toml order --samples 0``,
2026-12-21) the four classes lie within 0.22 fC at typ and 0.29 fC at slow,
so order_charge_classes_tel_dffr holds at both corners. The master and the
slave clear both rails in every cycle and set one, whichever bit is stored.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Charge per cycle, TEL_DFFR (fC)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - (launched, captured) = (0, 0) / (1, 1)
     - 96.49 / 96.47
     - 86.00 / 86.03
   * - (launched, captured) = (0, 1) / (1, 0)
     - 96.33 / 96.54
     - 86.28 / 85.99
   * - greatest less least over the four classes
     - 0.22
     - 0.29

In the same run the deltas of dffr_0_1 and dffr_1_0 were 0.4 to 1.4 ps
longer than those of dffr_0 and dffr_1 (read from the run's measures), and
no case had a wrong order.

A copy of the schematic whose arbiter inputs are crossed (D on MN1 and MP1
replaced by D_N, and D_N on MN3 and MP4 by D, as the ``dffr_arbiter_swapped``
fault does) gave 2 wrong orders and deltas of -245.3 and -247.2 ps at typ
with ``signoff sim`` on the schematic. The tests run the deck on a
behavioural flip-flop and on one with its arbiter inputs crossed.

Capture and reset
-----------------

The bench ``dffr`` (deck ``benches/dffr.sp``, post script ``python3 -m
tel.dffr --bench capture``) runs every case with CLK high for the stated
least high phase and the block's period of 6 ns, over three cycles. The
first high phase stores the value opposite to the one under test, the second
applies the test, and the third CLK rise launches the result. A setup is the
time by which the 50% crossing of the asserted rail leads the 50% crossing
of the CLK fall. 30% short of it is the same time less 30%, so the rail
arrives later. A late rail that would start after the pair's own discharge
(100 ps after CLK starts to fall) stays low, as the rail of a driver whose
CLK has fallen.

Two repeat cases run on a second clock whose first cycle is the block's
(4 ns high, then 2 ns low) and which then rises with the first. In the block's
high phase a settled capture stores 1 (repeat_1) or 0 (repeat_0). After the
block's low phase the same bit is captured again with CLK high for the
stated least high phase, with its rail rising first 100 ps after the CLK
rise. The launch after the settled capture gives the delta of each bit, and
every margin of the bench is taken in percent of it.

At the setup the margin must be at least 80%, the share that defines the
setup in the characteriser, and so must the margin of each repeat case.
30% short, the old value must be launched or the rails must cross within
10% of delta of each other. The post script stops the run if CLK is high
for more than 0.5 ps off the stated time, if the second clock is low for
more than 0.5 ps off the block's low phase or rises more than 0.5 ps apart
from CLK, or if the asserted rail crosses more than 0.5 ps off its stated
setup.

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Row
     - Figure
     - Limit
   * - dffr_setup_1
     - dffr.setup_1_margin_pct
     - min 80
   * - dffr_setup_0
     - dffr.setup_0_margin_pct
     - min 80
   * - dffr_setup_1_short
     - dffr.setup_1_short_kept
     - max 0
   * - dffr_setup_0_short
     - dffr.setup_0_short_kept
     - max 0
   * - dffr_repeat_1
     - dffr.repeat_1_margin_pct
     - min 80
   * - dffr_repeat_0
     - dffr.repeat_0_margin_pct
     - min 80
   * - dffr_reset_control
     - dffr.reset_control_wrong
     - max 0
   * - dffr_reset_wrong
     - dffr.reset_wrong
     - max 0
   * - dffr_reset_short
     - dffr.reset_short_kept
     - max 0

The stated high phase, setups, recovery and removal are the Liberty's min
pulse width of CLK, setup_falling of D and D_N, and recovery_falling and
removal_falling of RESET_B (rise constraints), and the stated reset pulse
its min pulse width of RESET_B (fall constraint), interpolated at the deck's
0.03 ns transitions. A test (``tel.dffr.liberty_capture``) holds the deck's
values to the committed libraries.

Reset is judged in three cases, each after a stored 1, with RESET_B low for
the stated reset pulse in the middle of the low phase, for it in the middle
of the next high phase while the pair stays low, and from the middle of one
low phase to the middle of the next while D rises first in the high phase
between. A case counts as wrong if any launch after RESET_B falls does not
lead with Q_N by at least 80% of delta: the next launch for a pulse in the
low phase, the launch after the high phase for a pulse in it, and both for
the held reset. A fourth case pulses RESET_B in the low phase for 30% less
than the stated pulse, and the stored 1 or rails within 10% of delta of
each other are then expected. The post script stops the run if a pulse is
more than 0.5 ps off its stated width. A control case without reset must
launch its 1 at both rises with at least 80% of delta, and a launch that
does not is counted in dffr_reset_control.

Recovery and removal are applied with D rising first 100 ps after the CLK
rise, which must lead the CLK fall by at least the setup of D and 100 ps.
In the recovery case RESET_B is low from the start of the run and rises by
the stated recovery before the CLK fall (a negative recovery puts the rise
after the fall), and the 1 must then be launched with at least 80% of delta.
In the removal case a stored 1 is reset in the middle of the preceding low
phase, RESET_B rises by the stated removal after the CLK fall, and the launch
must be 0. 30% short moves the rise of RESET_B by 30% of the value's size
towards the other check's side, and the other outcome (or rails within 10%
of delta) is then expected. The post script stops the run if RESET_B crosses
more than 0.5 ps off its stated time.

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Row
     - Figure
     - Limit
   * - dffr_recovery
     - dffr.recovery_margin_pct
     - min 80
   * - dffr_recovery_short
     - dffr.recovery_short_kept
     - max 0
   * - dffr_removal_wrong
     - dffr.removal_wrong
     - max 0
   * - dffr_removal_short
     - dffr.removal_short_kept
     - max 0

On the extracted cell (``signoff run signoff/tel.toml`` of 2026-12-22)
every row of the bench holds at typ. At slow one misses, and it is on the
pending list. With CLK high for the stated 896.1 ps, RESET_B rising at
the stated removal, 154.6 ps before the CLK fall, leaves both rails
together at the launch; runs of the same deck with the removal moved store
the reset's 0 from 153.0 ps before the fall and not at 153.5 ps
(dffr_removal_wrong). With CLK high for 1.35 ns the case passes at the
stated removal.

Separation
----------

The bench ``dffr_separation`` (deck ``benches/dffr_separation.sp``, post
script ``python3 -m tel.dffr --bench separation``) searches the least
separation between D and D_N that stores the right bit, once with D first
and once with D_N first, with a 1.6 ns clock high for 0.8 ns. As in the
capture bench, the first high phase stores the other bit and the third CLK
rise launches the result. The first try applies a tenth of the corner's
delta estimate (30 ps typ, 50 ps slow), and six halvings of the interval
below it follow, each a new transient run of both directions. A try stores
the right bit when its launch leads with the stored bit's rail by at least
half the estimate, because a settled bit launches with its full delta. The
post script judges every try again from its printed crossings and takes,
for each direction, the least separation that stored the right bit above
every one that did not. The figure is the worse direction in percent of the
estimate, so a smaller figure is a better arbiter. If not even the first try
stores the bit, the figure is the first try's separation, which exceeds the
bound.

.. list-table::
   :header-rows: 1
   :widths: 34 34 16 16

   * - Row
     - Figure
     - Limit
     - Samples
   * - dffr_separation
     - dffr_separation.separation_pct
     - max 5
     -
   * - dffr_separation_mismatch
     - dffr_separation.separation_pct
     - max 5
     - 30

The resolution is the top over 64 (0.47 ps typ, 0.78 ps slow), and the
figure errs on the high side by at most that. The time step is bounded at
10 ps. At typ the nine tries of an earlier form of the search (a fifth of
delta and eight halvings) stored the same bit at every try with steps of
2 ps and 10 ps, and the crossings differed by at most 0.32 ps.

Schematic figures
-----------------

The figures below come from ``signoff sim dev.toml dffr dffr_separation
order --schematic --corner typ_1p20V_25C,slow_1p08V_125C --samples 0 -j 2``,
with a copy of the sign-off configuration that adds TEL_DFFR to the
library's cells, on the schematic of the CDL with the provisional capture
values. The extracted cell is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure, schematic
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - wrong orders
     - 0
     - 0
   * - delta, stored 1 / 0 (ps)
     - 247.2 / 245.3
     - 405.9 / 402.6
   * - least / greatest delta (% of the estimate)
     - 81.8 / 82.4
     - 80.5 / 81.2
   * - CLK to asserted rail, stored 1 / 0 (ps)
     - 104.8 / 106.8
     - 163.2 / 166.4
   * - CLK to late rail, stored 1 / 0 (ps)
     - 352.1 / 352.1
     - 569.0 / 569.1
   * - charge per cycle, stored 1 / 0 (fC)
     - 56.280 / 56.024
     - 49.624 / 49.394
   * - charge spread (fC)
     - 0.256
     - 0.230
   * - margin at the setup, 1 / 0 (% of delta)
     - 100.1 / 99.9
     - 100.1 / -100.7, missed
   * - 30% short of the setup, 1 / 0
     - old value launched
     - old value launched
   * - reset cases launching other than 0
     - 0
     - 0
   * - separation, D first / D_N first (ps)
     - 1.87 / 1.41
     - 2.34 / 2.34
   * - separation, worse (% of the estimate)
     - 0.62
     - 0.47

The schematic delta is about 82% of the estimate, so the least-delta row
misses on the schematic, as SR2TEL_X1's did before extraction. At slow
D_N 150 ps ahead of the CLK fall stores nothing, so the provisional setup of
D_N is too short there, while D at 150 ps stores its 1.

Over 30 mismatch samples at typ on the schematic (``signoff sim dev.toml
dffr_separation --schematic --corner typ_1p20V_25C --samples 30 -j 2``,
4 min 3 s on 2 workers), the worse separation ranged from 0.31% to 2.19% of
the estimate (0.94 to 6.56 ps), the greatest in sample 28.

Second simulation
-----------------

signoff does not simulate the order margin or the charge again, so one
point of each is checked by a separately written simulation:
``python3 -m tel.order_check`` (``make order-check``). It writes its own
plain ngspice deck for the extracted TEL_AND2 from ``signoff extract``, at
the typical corner, with (A, B) = (1, 1) and both pairs aligned. Its
stimulus is built from pulse sources with a 5 ns clock, and it measures the
third cycle: the margin with one trigger-to-target measurement from Y to
Y_N, the charge as the mean supply current over one period times the period.
It then reads the bench's rows order_margin_tel_and2_11_aligned and
order_charge_tel_and2_11 at typ_1p20V_25C from the values table of the
signoff run, and fails if either differs from its own figure by more than
2%. The figures below come from ``python3 -m tel.order_check --values
build/signoff/order_probe/spec/values.csv`` on 2026-12-20, against the run
named under Results.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - typ_1p20V_25C, (1, 1) aligned
     - order bench
     - second simulation
     - difference
   * - margin (ps)
     - 265.41
     - 265.36
     - 0.02%
   * - charge per cycle (fC)
     - 40.081
     - 40.130
     - 0.12%

A swapped pair of output rails turns the margin to about -265 ps, 200% away,
and a factor of 2 in either figure is 50% or 100% away, so both fall far
outside 2%. The tests of the comparison hold it at just inside and just
past 2% in both directions, and at a swapped rail and a factor of 2.

The same command checks delta of SR2TEL_X1 at typ with D = 1 against the
row order_delta_sr2tel_1, within the same 2%. Its deck ties D to VDD,
drives CLK from the same pulse source and reads delta in the third cycle
with one trigger-to-target measurement from Y to Y_N, so swapped rails read
as a negative delta. The netlist is ``build/extracted/SR2TEL_X1.spice``
(``--converter-netlist``). The figures below come from ``python3 -m
tel.order_check --values`` on 2026-12-20, given the values table of the full
sign-off run named under Converter. Before the cell was drawn, the same
check on its schematic with the 0.55 um stage (turned into a netlist with X
devices) against a schematic run of the bench gave 306.19 ps against
306.79 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - typ_1p20V_25C, D = 1, extracted
     - order bench
     - second simulation
     - difference
   * - delta (ps)
     - 307.34
     - 306.90
     - 0.14%

A test runs this deck on the schematic and on a copy whose output inverters
trade pins, and expects about 250 ps and about -250 ps, the schematic's
delta of the 0.45 um stage.

For TEL_DFFR the same command writes its own deck for the netlist
``build/extracted/TEL_DFFR.spice`` (``--flip-flop-netlist``) and checks
three rows at typ. The cell stores 1 in every cycle of a 5 ns clock with the
pair's timing of the TEL_AND2 deck, and delta (Q to Q_N in the third cycle)
and the charge per period are compared with order_delta_tel_dffr_1 and
order_charge_tel_dffr_1 within 2%. Beside it, 21 cells in the same run
store 0 in the first cycle and take D first by 0 to 5 ps in 0.25 ps steps
in the second, and the least separation from which every point launches a 1
at the third CLK rise is compared with dffr_separation_d_first_ps. D first
is the direction that needs the wider separation on the extracted cell
(1.41 ps at typ). With D_N first a tie already stores 0, below what either
search resolves. Both searches bracket the true separation from above, the
bench to within its resolution (0.47 ps at typ) and the grid to within its
step, so the grid's figure must lie less than 0.25 ps above and less than
0.47 ps below the bench's. A factor of 2 on 1.41 ps, or a swapped edge,
falls outside. A cell with its arbiter inputs crossed stores no 1 at any
point of the grid, which stops the check.

On the extracted cell (``make order-check`` after the full sign-off run of
2026-12-21) the deck gave a delta of 294.695 ps against the bench's
294.808 ps, a charge of 96.837 fC against 96.470 fC, and a separation with
D first of 1.25 ps against 1.41 ps.

A test runs the deck on the schematic of the CDL (X devices) with the grid
cut to 0 to 3 ps, where the schematic's separation with D first must lie,
and on a copy with the arbiter's inputs crossed, which stores no 1. The
charge depends on when the inputs fall, so the input release 100 ps after
CLK is part of the definition of the charge.

Run time
--------

On 2 workers the spec check took 174 s for both corners and the 30 samples,
including signoff's extraction of both cells. One run of the deck takes
about 10 s. The second simulation takes about 4 s, the post script well
under 1 s.

With SR2TEL_X1 and the setup and hold bench added, the spec check took
181 s on 2 workers for both corners and the 30 samples, including the
extraction of the three cells. ``signoff sim`` of the order bench alone took
65 s at typ and 53 s at slow, each with its 30 mismatch samples. The setup
and hold deck takes about 15 s a corner, and the converter's second
simulation about 4 s.

With TEL_DFFR added, ``signoff sim`` of the order, dffr and
dffr_separation benches at both corners on the schematic, without samples,
took 55 s on 2 workers, and the order bench alone at both corners 15 s.
Run alone in ngspice with one thread, the capture deck took 17 s a corner
and the separation deck 15 s at typ (seven transient runs of two cells).
The separation deck also runs in each of the 30 mismatch samples, about
450 thread-seconds. The second simulation of TEL_DFFR took 63 s.
