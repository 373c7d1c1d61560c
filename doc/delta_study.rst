Delta study
===========

The delta study measures how much of delta reaches the flip-flops of the
routed S-box block. SR2TEL_X1 launches every input pair with its own delta,
and each TEL_AND2 and TEL_INV passes the pair on, but a TEL_AND2 whose output
is 1 takes its asserted rail from the later of its asserted inputs and its
late rail from the earlier of its late inputs, so delta out is delta in less
the arrival spread of its two input pairs. The rail-timing pass propagates
both rails of every pair through the routed block, with the clock tree's
arrivals and the routed loads, for all 4096 (e, k) vectors at
typ_1p20V_25C and slow_1p08V_125C. signoff runs it as the ``railtime``
bench and judges its rows at both corners, and a transistor-level run of
the worst flip-flop input's fan-in cone checks it at one point.

At today's delta the block does not keep its rail order. Delta shrinks by
more than SR2TEL_X1 launches before it reaches a TEL_DFFR, at both corners,
so the separation, loss and order rows fail and stand on the pending list
with their figures. The completion rows pass with the block's clock of
6 ns and a 4 ns high phase, which was set from them.

Results
-------

The figures come from ``signoff sim signoff/tel.toml railtime`` at both
corners on 2026-12-21 (tree of commit 436f5ee with the block's clock
changed to its present value, block routed with its clock tree on the same
day), and ``python3 -m tel.railtime report`` over those runs. The signoff
run of ``bash .ci/run`` in a clean clone of commit 8dfe934, later the same day,
printed the same value for every ``railtime`` row at both corners.
The tables below are from that run, on the block with the 32-site TEL_DFFR.
With the 36-site cell the block was placed again, and the ``railtime``
bench of ``signoff run signoff/tel.toml`` (2026-12-21) gave a least delta
at a TEL_DFFR input of -133.4 ps (typ) and -184.7 ps (slow), a loss of 433
and 690 ps, 22.7 and 22.0 ps of skew, and 3552 and 2599 wrong orders at
the flip-flops. The worst vector is then 2987, through the same gate
core/and_149.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Row
   * - least delta at a TEL_DFFR input
     - -113.6 ps
     - -152.6 ps
     - recorded
   * - least delta at any other pair
     - -161.2 ps
     - -222.4 ps
     - recorded
   * - delta out of SR2TEL_X1 at its routed load, least (nominal)
     - 294.5 ps
     - 496.9 ps
     -
   * - loss, nominal less least delta at a TEL_DFFR input
     - 408.1 ps
     - 649.5 ps
     - recorded
   * - loss in % of what is allowed (nominal less skew and the stated separation)
     - 152.6%
     - 141.2%
     - max 100%, missed
   * - separation margin (least delta less 5% of the estimate less skew)
     - -46.9%
     - -37.9%
     - min 17%, missed
   * - wrong orders at the TEL_DFFR inputs, of 16384
     - 3997
     - 2662
     - max 0, missed
   * - wrong orders at the other pairs
     - 11554
     - 7342
     - max 0, missed
   * - skew at the TEL cells' CLK pins
     - 12.1 ps
     - 11.9 ps
     - recorded
   * - greatest insertion delay at a TEL cell
     - 255.0 ps
     - 385.1 ps
     - recorded
   * - completion: CLK fall less the latest late rail
     - 2208.6 ps
     - 1079.3 ps
     - min 0, met
   * - completion: CLK fall less setup less the latest asserted rail at a TEL_DFFR
     - 1930.4 ps
     - 694.1 ps
     - min 0, met
   * - late-rail spread at a TEL_DFFR input over the vectors
     - 158.2 ps
     - 258.8 ps
     - recorded

The worst input is D of flop_s_1 (``s[1]``) at vector 2798 (e = 46,
k = 43) at both corners. Along the path of its asserted rail, delta falls
slowly over nine levels and then collapses at one gate.

.. list-table::
   :header-rows: 1
   :widths: 16 36 24 24

   * - Level
     - Asserted path
     - Delta, typ (ps)
     - Delta, slow (ps)
   * - 0
     - convert_k_0
     - 294.5
     - 496.9
   * - 1
     - core/and_6
     - 287.4
     - 484.1
   * - 2
     - core/and_15
     - 251.6
     - 427.4
   * - 3
     - core/and_29
     - 198.5
     - 343.7
   * - 4
     - core/and_47
     - 203.6
     - 348.6
   * - 5
     - core/and_79
     - 126.1
     - 228.2
   * - 6
     - core/and_100
     - 113.0
     - 201.2
   * - 7
     - core/and_119
     - 83.0
     - 154.3
   * - 8
     - core/inv_81
     - 79.2
     - 148.5
   * - 9
     - core/and_142
     - 92.6
     - 166.9
   * - 10
     - core/and_149
     - -150.6
     - -202.4
   * - 11
     - core/and_154
     - -126.2
     - -172.5
   * - 12
     - core/inv_100
     - -113.6
     - -152.6

The late rail comes from convert_e_4 through core/and_0, core/and_12, four
TEL_INV buffers in a row (core/inv_9, inv_19, inv_40, inv_56), core/and_120,
two more buffers and into input B of core/and_149. Both of that gate's input
pairs are eleven levels deep, but the pair on B arrives 243 ps (typ) and
369 ps (slow) ahead of the pair on A, because its buffers drive rails of
1.7 to 11 fF while the TEL_AND2 stages on A drive 22 to 26 fF, and a
TEL_INV rail costs about 6.4 ps a femtofarad at slow. core/and_149's output
is 1, so Y_N follows the early late rail on B_N and rises before Y. Depth
balancing makes every pair arrive after the same number of gates, not at
the same time, and the spread at one gate can exceed the whole of delta.

The least delta at each flip-flop:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - TEL_DFFR
     - typ (ps)
     - vector
     - slow (ps)
     - vector
   * - flop_s_0
     - -89.8
     - 2092
     - -100.6
     - 2661
   * - flop_s_1
     - -113.6
     - 2798
     - -152.6
     - 2798
   * - flop_s_2
     - -101.9
     - 3681
     - -116.4
     - 3941
   * - flop_s_3
     - -67.4
     - 3911
     - -67.2
     - 3273

Clock
-----

The completion rows set the block's clock. On the first SDC's 4 ns clock
with a 2 ns high phase the pass gave completion slacks of 208.6 ps (late
rails) and -69.6 ps (setup) at typ and -920.7 ps and -1305.9 ps at slow: the
last levels would still be evaluating when CLK falls, and the flip-flops
would store nothing. The high phase must therefore be at least about
3.3 ns at slow. The low phase must discharge every rail and restore the
delay stages of SR2TEL_X1 and TEL_DFFR, which the rail delay tables assume
takes no more than 1.5 ns, and must let the input latches pass a vector
that arrives up to 1.0 ns after the CLK fall (the SDC's input delay). The
SDC now gives ``clk`` a period of 6 ns and a high phase of 4 ns at both
corners, with 694 ps of setup slack at slow and 1.93 ns at typ. At typ the
completion figures alone would allow a high phase of about 2.1 ns. The
TEL_DFFR capture bench and the block's testbenches run at this clock, and
the capture bench's post script fails if its period differs from the
SDC's.

Delta
-----

Delta is not set yet. For every row to pass, SR2TEL_X1 must launch at
least the loss and the skew plus TEL_DFFR's stated separation and the
mismatch allowance (5% and 17% of a delta estimate equal to that delta),
about 540 ps at typ and 850 ps at slow, where it launches 294.5 ps and 496.9 ps at its routed loads. The
mismatch allowance comes from the ``railtime_mismatch`` bench: three sigma
of one TEL_AND2 level's rail difference (4.70 ps at typ over 30 samples)
over thirteen levels is 50.8 ps, 17% of today's 300 ps estimate, the
minimum of the row.

A first try lengthened both delay inverters of the launch stage from 0.45 um
to 0.90 um. The generator now places that stage (one site more in each
cell), and both cells passed drc, lvs, abutment, lef and original. The
extracted SR2TEL_X1 then launched 656 ps at typ and 1104 ps at slow, more
than needed, but the stage restores itself only while CLK is low: CLKD
falls 1.14 ns (typ) and 2.03 ns (slow) after CLK, and TEL_DFFR kept 51 ps of
delta at slow after 1.45 ns of CLK low and 987 ps after 1.95 ns. The order
bench's and the characteriser's 1.5 ns low phases then read almost no delta
at slow. That try stays on the branches ``delta`` and ``charfix``; main
keeps the 0.45 um stage. The next step is a stage of about 0.80 um
(about 560 ps and 950 ps by the scaling of the try), a characterised least
low phase of CLK, and the benches' and characteriser's clocks made to
follow.

Because the loss comes from arrival spread rather than from the number of
levels, a mapper that balances arrival time (buffers matched in load to the
stages beside them) would cut it without a longer delta or clock; that is
not tried here.

Transistor-level check
----------------------

``make delta-cone`` checks the pass at its worst point. It simulates the
fan-in cone of D and D_N of flop_s_1 at slow_1p08V_125C in ngspice, from the
extracted cells, the kit's netlists and the SPEF's net capacitances, with
vector 2798 after its complement, and compares delta and both rails'
arrivals with the pass. The run below is ``python3 -m tel.railtime.cone``
on 2026-12-21 on the pass's run above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (slow_1p08V_125C)
     - Cone
     - Pass
     - Tolerance
   * - delta at D of flop_s_1
     - -180.4 ps
     - -152.6 ps
     - 15.3 ps (10%)
   * - asserted rail (D)
     - 3308.5 ps
     - 3236.5 ps
     - 161.8 ps (5%)
   * - late rail (D_N)
     - 3128.1 ps
     - 3084.0 ps
     - 154.2 ps (5%)

The cone holds 138 cells, 2187 transistors and 276 nets and took 160 s to
209 s of one thread for 15.65 ns (with KLU and without). It confirms the wrong order, and reads it 27.8 ps
worse than the pass, outside the stated tolerance. Both rails come later
than the pass gives them, by 2.2% and 1.4%, which is within their own
tolerance. The pass models each rail as one lumped load without wire
resistance and drives its tables with linear ramps, and both make it
optimistic. The disagreement stands as the listed miss
``miss:delta_cone``. While that row is on the pending list the command
prints a disagreement as that miss and exits 0, and without it the command
fails. It fails on anything that can't run in either case.


Rail-timing pass
----------------

The rail-timing pass propagates both rails of every TEL pair through the
routed S-box block for all 4096 input vectors at one corner. It gives the
time of every rail from the rising edge of ``clk`` at the block's port, and
from those times the delta left at each TEL_DFFR input, the loss of delta
along the block, the completion slack against the falling CLK edge and the
count of pairs whose rails rise in the wrong order. The pass is the post
script of the ``railtime`` bench, which first simulates the rail delay
tables on the extracted cells at the same corner.

Inputs
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Use
   * - ``build/block/6_final.v``
     - flat routed netlist from OpenROAD, with the clock tree's buffers
   * - ``build/block/6_final.spef``
     - total capacitance of every net (``*D_NET``), in the unit that the
       header's ``*C_UNIT`` gives
   * - ``build/block/clock_arrival.csv``
     - rise and fall arrival and slew of CLK at every TEL cell, per corner
   * - ``block/sbox.sdc``
     - period and high time of ``clk`` (``-waveform {0 H}``, or half the
       period without one)
   * - ``lib/tel_<corner>.lib``
     - input capacitance of the TEL cells' pins, and TEL_DFFR's setup of D
       and D_N against the CLK fall
   * - ``tables.json``
     - rail delay and slew tables of the corner, built from the bench's own
       run
   * - ``signoff/tel.toml``
     - the bound of TEL_DFFR's ``dffr_separation`` row
   * - ``block/des_s1.txt``
     - S1 as printed in FIPS PUB 46-3, to check the logic values

Every TEL cell must have a CLK row at the corner, every rail a ``*D_NET``,
and every pin on a rail an input capacitance in the Liberty, or the pass
fails. A missing or garbled input stops the pass with a message that names
the file and line, and no figure is printed.

Loads
~~~~~

Each rail is one lumped load: the SPEF total of its net plus the input
capacitance of every pin on it. The pin's ``rise_capacitance`` is taken
where the Liberty gives one, because every rail is timed on its rising
edge, and ``capacitance`` otherwise. Wire resistance is not modelled, so a
rail arrives at all its pins at the same time.

Logic values
~~~~~~~~~~~~

A vector is numbered e + 64 k, with bit i of e driving ``e[i]``. Each
SR2TEL_X1 is traced back through its kit latch to the port bit that feeds
it. Its Y is asserted where that bit is 1, and Y_N otherwise. A TEL_AND2
asserts Y where both A and B are asserted and Y_N where A_N or B_N is. A
TEL_INV asserts Y with A_N and Y_N with A. The pass fails if any pair has
both or neither rail asserted in any vector, or if the rail asserted at a
TEL_DFFR's D differs from bit i of S1(e xor k) for the flip-flop whose Q
drives ``s[i]``.

Rail times
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Time
   * - SR2TEL_X1 Y, Y_N
     - CLK rise at the pin plus the ``asserted`` or ``late`` arc for the
       value of D, at the CLK slew and the rail's load
   * - TEL_AND2 Y
     - the later of A and B plus the ``later`` arc at gap t(B) - t(A) and
       the later input's slew
   * - TEL_AND2 Y_N
     - the earlier of A_N and B_N plus the ``earlier`` arc at gap
       t(B_N) - t(A_N) and the earlier input's slew
   * - TEL_INV Y, Y_N
     - A_N (for Y) or A (for Y_N) plus the ``single`` arc

A TEL_AND2 or TEL_INV output is never earlier than its own CLK rise plus
the cell's ``.clock`` arc for that output. Where the clock time is the
later, it sets the rail's time and slew, and the rail's path ends at that
cell. The output slew comes from the slew table of the arc that set the
time and is carried to the next cell. Where two inputs cross at exactly the
same time, the larger of their slews is used. A slew or load outside the
tables' grid stops the pass (the tables do not extrapolate).

Figures
~~~~~~~

Delta is the late rail's time less the asserted rail's time. A least value
over vectors is reported with the first vector that holds it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``least_dffr_delta_ps``
     - least delta at any TEL_DFFR's D and D_N over all vectors
   * - ``least_internal_delta_ps``
     - least delta over every other pair (the output pairs of cells that
       do not feed a TEL_DFFR)
   * - ``skew_ps``, ``insertion_ps``
     - greatest less least, and greatest, CLK rise arrival over the TEL
       cells
   * - ``dffr_separation_margin_ps``
     - least_dffr_delta_ps less the stated separation less skew_ps
   * - ``dffr_separation_margin_pct``
     - the same in % of the corner's delta estimate
   * - ``nominal_delta_ps``
     - least delta out of any SR2TEL_X1 at its routed load, both values of D
   * - ``loss_ps``
     - nominal_delta_ps less least_dffr_delta_ps
   * - ``loss_pct_of_allowed``
     - loss_ps in % of (nominal delta less skew less stated separation)
   * - ``completion_late_slack_ps``
     - least over every TEL cell's output pair, every TEL_DFFR input and
       every vector of the cell's CLK fall arrival less its late rail
   * - ``completion_setup_slack_ps``
     - least over every TEL_DFFR and vector of the CLK fall arrival less
       setup less the asserted rail
   * - ``block_wrong_orders``
     - count of (vector, TEL_DFFR) where the asserted rail is not first; a
       tie counts as wrong
   * - ``internal_wrong_orders``
     - the same over the pairs of ``least_internal_delta_ps``
   * - ``late_spread_ps``
     - greatest, over TEL_DFFR inputs, of the latest less the earliest late
       rail over the vectors

The stated separation is the ``max`` of the ``dffr_separation`` row in
``signoff/tel.toml``, read at run time, times the corner's delta estimate
(300 ps at typ_1p20V_25C, 500 ps at slow_1p08V_125C). The CLK fall arrival
at a pin is the SDC high time plus that pin's fall insertion delay. The
setup of each TEL_DFFR input is the greatest entry of its
``setup_falling`` rise-constraint table in the corner's Liberty, taken for
the pin whose rail is asserted. This is conservative, because the greatest
entry is taken whatever the transitions of the rail and of CLK.

Results
~~~~~~~

``railtime.json`` in the run folder holds the figures, the clock, the
inputs, the commit and date of the run, the worst TEL_DFFR input (its
vector, e, k, delta, rail times and the path of each rail from its
SR2TEL_X1, each cell reached through the input that set its time), the
delta at every pair along the asserted rail's path in that vector, each
TEL_DFFR input's least delta with its vector, the five least internal
pairs, and where each completion slack is least. ``railtime_pairs.csv``
lists the least delta and its vector for every pair.

``make delta`` runs the bench at both corners and then
``python3 -m tel.railtime report``, which writes ``build/delta/report.md``
with the figures of both corners side by side, the worst vector with its
paths, the least internal pairs and the completion slacks, and names the
folder, date and commit of each run.

Rail delay tables
-----------------

The rail-timing pass takes every cell delay from tables measured on the extracted cells.
Each table gives the delay from an input rail's 50% crossing to an output rail's 50%
crossing, and the output's 20-80% slew, against the input slew and the load on the output
rail. The two rails of TEL_AND2 also depend on the gap between their two inputs, because a
series rail whose inputs arrive together is slower and a parallel rail whose inputs arrive
together is faster than with a settled side input. signoff runs the deck
``benches/railtime.sp`` as the ``[[bench]]`` named ``railtime`` at typ_1p20V_25C and
slow_1p08V_125C, and the post script writes the tables as ``tables.json`` in the run folder.
The deck is generated by ``python3 -m tel.railtime.tables --deck benches/railtime.sp``, and a
test holds the committed deck to the generator.

Grids
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Axis
     - Points
     - Unit
   * - input slew, 20-80%
     - 15, 50, 150, 400
     - ps
   * - load on the output rail
     - 1, 4, 12, 80
     - fF
   * - gap, TEL_AND2 only
     - -1400, -1200, -500, -200, -80, -30, 0, 30, 80, 200, 500, 1200, 1400
     - ps

The gap is the second input's crossing less the first's, (A, B) for Y and (A_N, B_N) for Y_N.
The routed block's rails carry 1.3 to 30 fF, pins included. The slews cover the
outputs' own slews up to a load of about 40 fF at slow_1p08V_125C, where an output's slew
reaches 378 ps. A rail loaded beyond that gives its fanout a slew outside the grid, and the
lookup stops with an error rather than extrapolate.
The gap ends stand for a settled side input, and a gap beyond them takes the end value. In
both recorded runs the delay at each end lies within 1 ps of the point before it (0.10 ps at
slow_1p08V_125C, 0.04 ps at typ_1p20V_25C), and the post script prints that figure at every run
as ``gap_end_step_ps``. The output slew at the ends is flat within 1.7 ps at slow, where an
80 fF rail is still rising when the side input of the parallel rail arrives.

Arcs
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Arc
     - Input
     - Delay measured from
   * - TEL_AND2.Y
     - A, B
     - the later input
   * - TEL_AND2.Y_N
     - A_N, B_N
     - the earlier input
   * - TEL_INV.Y, TEL_INV.Y_N
     - A_N, A
     - the input
   * - TEL_AND2 and TEL_INV .clock arcs
     - CLK
     - CLK, with every input rail high before it rises
   * - SR2TEL_X1.Y and Y_N, asserted and late
     - CLK
     - CLK, with D steady at 1 (Y asserted) or 0 (Y_N asserted)

Stimulus
~~~~~~~~

Every table point is one cell instance with its own sources and loads, and all 288 of them
run in one transient. Each cell starts from the operating point with CLK and its inputs low,
which is the state that a long low phase leaves. Every input rises as a linear ramp from 0 to
VDD that lasts its slew divided by 0.6. The measured CLK rise starts at 300 ps.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - CLK of the TEL_AND2 and TEL_INV data points
     - one source, 50 ps ramp from 300 ps
   * - first data ramp of those points
     - starts 400 ps after the CLK ramp has ended
   * - TEL_AND2 data point
     - A_N and B_N carry the gap and the earlier of them starts at 750 ps. A and B carry the
       same gap and the later of them starts at 2450 ps.
   * - TEL_INV data point
     - A_N starts at 750 ps and A at 2450 ps
   * - CLK points
     - Each has its own CLK source at the point's slew from 300 ps. The inputs of TEL_AND2
       and TEL_INV ramp up from 50 ps, and D of SR2TEL_X1 is steady.
   * - end of the run
     - 4117 ps, 1000 ps after the last ramp has ended
   * - time step
     - at most 5 ps, KLU solver

Y_N of TEL_AND2 rises first, as for an output of 0, and Y second. The rails of TEL_AND2 pull
down separate dynamic nodes, and raising A and B first instead moved no delay by more than
0.3 ps at slow_1p08V_125C. This order puts the side inputs of both pairs between the two
measured inputs, so no side input has to be simulated after the last output has risen. The
measured input of every point starts at the same time, since ramps that start together share
the run's time steps.

The deck prints the 20%, 50% and 80% crossings of every input and output and echoes the grids.
``tel.railtime.tables.read_run`` builds the tables from the log. It holds every applied gap and
input slew to the grid within 0.5 ps and fails on a missing, garbled or non-finite line, on
an output that crosses before its input, and on a grid with a hole.

Accuracy
~~~~~~~~

These figures come from smaller runs of the same deck at slow_1p08V_125C. A time step of at
most 5 ps moves a 50% crossing by at most 0.2 ps, and a 20% or 80% crossing by at most 0.4 ps,
against a 1 ps step. Data that arrive closer to CLK read slower. With the first data ramp
150 ps after the CLK ramp, the rail measured first took up to 1.2 ps longer than with 600 ps,
and with 400 ps it is within 0.2 ps of that. Starting from the operating point instead of
after a first evaluation and a 2 ns low phase moved no data delay by more than 0.22 ps and the
CLK arcs by up to 1.34 ps. A low phase much shorter than 1.5 ns does matter. After a first
evaluation and 0.75 ns of low phase, the late rail of SR2TEL_X1 came 24 to 30 ps earlier, and
an 80 fF rail still held 18 mV.

Between grid points the tables are interpolated in slew and load. At 30 ps and 5 fF this
reads the delays of TEL_AND2 and TEL_INV 0.6% to 1.1% low (0.8 to 2.0 ps) against a run with
that point on the grid, and the late rail of SR2TEL_X1 0.2% low.

Second opinion
~~~~~~~~~~~~~~

The tables were compared at 30 ps input slew and 5 fF with the rails testbench of TEL_AND2
and with the SR2TEL_X1 delays of the order bench. Every figure agrees within 5%
(``python3 -m tel.railtime.tables --compare``, and a test on the recorded tables).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ table, ps
     - typ bench, ps
     - slow table, ps
     - slow bench, ps
   * - TEL_AND2 Y, inputs together
     - 115.6
     - 117.3
     - 180.4
     - 184.4
   * - TEL_AND2 Y_N, inputs together
     - 80.8
     - 81.2
     - 123.9
     - 124.8
   * - TEL_AND2 Y from A, B settled
     - 107.1
     - 108.1
     - 167.9
     - 169.7
   * - TEL_AND2 Y from B, A settled
     - 110.7
     - 111.9
     - 173.7
     - 175.1
   * - TEL_AND2 Y_N from A_N, B_N low
     - 109.5
     - 111.1
     - 173.0
     - 176.3
   * - TEL_AND2 Y_N from B_N, A_N low
     - 109.1
     - 110.8
     - 172.4
     - 175.6
   * - TEL_AND2 CLK to Y
     - 115.0
     - 116.7
     - 180.9
     - 183.4
   * - SR2TEL_X1 CLK to Y, D = 1
     - 111.3
     - 111.4
     - 175.9
     - 176.2
   * - SR2TEL_X1 CLK to Y_N, D = 1
     - 417.6
     - 418.7
     - 691.6
     - 692.8
   * - SR2TEL_X1 CLK to Y_N, D = 0
     - 109.9
     - 109.9
     - 173.1
     - 173.2
   * - SR2TEL_X1 CLK to Y, D = 0
     - 415.7
     - 416.8
     - 688.6
     - 689.8

The TEL_AND2 figures read 0.6% to 2.1% low and those of SR2TEL_X1 0.3% or less. About 1% is
the interpolation in load, and the rest comes from the rails testbench, whose data follow CLK
by 100 ps. The rails testbench's CLK arc of Y_N has B_N low, and the table's has both A_N and
B_N high, so they are not compared (179.2 ps against 126.2 ps at slow_1p08V_125C).

Mismatch
~~~~~~~~

``benches/railtime_mismatch.sp`` is one TEL_AND2 point of the same deck with both pairs
aligned, 150 ps slew and the grid's middle load, and prints the delay of each rail and their
difference. signoff runs it over 30 mismatch samples at typ_1p20V_25C and records the sigma of
each figure (rows ``railtime_mismatch_*``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sigma of
     - 12 fF, signoff run in CI, ps
     - 10 fF, first run, ps
   * - Y delay
     - 3.40
     - 3.16
   * - Y_N delay
     - 3.47
     - 3.30
   * - Y delay less Y_N delay
     - 4.70
     - 4.43

The first run, on the first grid's 10 fF, gave means of 194.45 ps (Y) and 143.36 ps (Y_N) and
a correlation of 0.06 between the two delays. For thirteen levels whose mismatch is
independent, three sigma of the difference grows to 3 x 4.70 x sqrt(13) = 50.8 ps, 17% of the
typical delta estimate of 300 ps, which is the minimum of the ``block_dffr_separation`` row.

Run time
~~~~~~~~

With the first grid of 216 points (loads of 2, 10 and 80 fF) one run of the deck took one
thread for 164 to 185 s at either corner, in two runs of ``signoff sim`` with both corners at
once on a shared machine. The routed block has rails below 2 fF, so the grid gained a load
point at 1 fF and one at 4 fF, and the 288 points of the present deck took under 7 minutes
for both corners at once in ``signoff sim`` on 2026-12-21, with the machine loaded by other
runs. The mismatch deck takes about 1 s a sample.

Transistor-level runs
---------------------

The rail-timing pass is checked against ngspice on the routed block in two
ways. In CI, ``make delta-cone`` simulates the fan-in cone of the TEL_DFFR
input that the pass finds worst at slow_1p08V_125C and compares delta at that
input, and the arrival of both of its rails, with the pass. Outside CI,
``make delta-block`` simulates the whole block with its clock tree at both
corners for two vectors. Both are ``python3 -m tel.railtime.cone``.

Netlist
~~~~~~~

The TEL cells are the extracted netlists that ``signoff extract`` writes to
``build/extracted``. The kit cells (sg13g2_dllrq_1, sg13g2_tiehi and the
clock tree's buffers) come from the kit's SPICE netlist,
``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``, because its
transistors are instances of the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``
subcircuits, which ngspice reads with the kit's models. The kit's CDL gives
the same transistors as M elements and is read only for the direction of
each pin (its PININFO lines). Instances of the routed netlist that connect
no net, such as fill and decap cells, are left out.

Every net gets one capacitor to ground of its SPEF total, as in the pass.
Wire resistance is not modelled, so a rail reaches all of its pins at the
same time. The models and corner are those of signoff's header:
``cornerMOSlv.lib`` at ``mos_ss``, ``res_wcs`` and ``cap_wcs``, 125 C and
1.08 V at slow, and ``mos_tt``, ``res_typ``, ``cap_typ``, 25 C and 1.2 V at
typical. Each run is one ngspice process with one thread.

The cone
~~~~~~~~

The cone starts at the TEL_DFFR that ``worst_dffr`` names in the pass's
``railtime.json`` and takes in the driver of every input net, back through
the core and the SR2TEL_X1 converters to the input latches. Clock pins
(CLK, GATE_N) are not followed, so the clock tree stays out. The tie cell is
left out too, and its net is joined to VDD, because it never switches. Every
input pin outside the cone that sits on a net of the cone is kept as its
Liberty capacitance at slow (``rise_capacitance`` where the Liberty gives
one, the value that the pass takes). On the block routed at the time of
writing, the cone of ``flop_s_2`` holds 140 cells (71 TEL_AND2, 44 TEL_INV,
12 SR2TEL_X1, 12 sg13g2_dllrq_1 and the TEL_DFFR), 2205 transistors and 280
nets. The cones of the four flip-flops hold 138 to 158 cells and 2187 to
2439 transistors, each with all 12 latches and converters.

Stimulus
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Waveform
   * - CLK of each TEL cell in the cone
     - a source of its own, rising at the pin's ``rise_ns`` and falling at
       ``high_ns`` plus its ``fall_ns`` from ``build/block/clock_arrival.csv``
       at slow, with linear edges whose 20-80% time is the pin's slew
   * - GATE_N of each latch
     - the row of the converter that the latch drives, because the clock
       report covers the TEL cells only
   * - clk port (block run)
     - one source with 10 ps edges, as OpenSTA times the tree from an ideal
       edge at the port
   * - ``e[i]``, ``k[i]``
     - step to the next vector halfway through each low phase, with 50 ps
       edges, so the latches pass it while clk is low

The CLK sources of the cone are behavioural sources (``v=pwl(time, ...)``)
and not voltage sources. Every corner of a voltage source's PWL is a
breakpoint at which ngspice cuts its step, and the cone's 140 CLK pins put
about 800 of them within a few tens of ps of each other. With voltage
sources the cone took 574 s on the clock tree's arrivals, against 194 s
with behavioural sources (both with the default solver and other
simulations on the machine), and over the cone's first 2 ns the 150 rail
crossings moved by at most 0.29 ps between the two.

The clock's period and high time are read from ``block/sbox.sdc`` and must
equal those in ``railtime.json``. The first rise at the port is at 0.2 ns,
after an operating point with clk low. The cone runs the bitwise complement
of the worst vector in the first cycle and the worst vector in the second
and third, so the cells evaluate the measured vector from a state that the
same vector left. The block runs the worst vector after its complement for
two cycles, then for two more cycles the vector at which another TEL_DFFR
input has its least delta (the least of ``dffr_inputs`` among the other
flip-flops, at a vector other than the worst).

Measurement and tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~

Each rail's time is its 50% crossing on the rise in the last cycle, taken
from that cycle's clk rise at the port, as the pass gives its times. Delta
is the late rail's time less the asserted rail's, with the asserted pin
that the pass names, so a swapped order reads negative.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Tolerance
     - Reason
   * - delta at the worst input
     - 10% of the pass's delta
     - covers the tables' grid and the ramps that stand for the rails, and
       still catches a factor of 2 or a swapped order
   * - asserted and late arrival
     - 5% of the pass's arrival
     - a sum over about 13 stages, which still catches a stage dropped or
       counted twice, or the clock insertion delay left out

The tolerances were set before any comparison was run. A figure outside
its tolerance makes the command exit with status 1. So does anything that
can't run: a missing or garbled ``railtime.json``, netlist, SPEF, clock file
or extracted cell, a net without a SPEF entry, a pin outside the cone
without a Liberty capacitance, a clock pin without a row, an ngspice error,
a measure that fails or a rail that did not rise in its cycle. There is no
time-out in seconds. ngspice ends a run that stalls when its step falls
below the least it allows.

The largest time step is 10 ps. The kit's transistors come through OSDI and
ngspice's step control barely shortens the step on their edges, so the
largest step sets the accuracy. Over the first 2 ns of the cone of
``flop_s_2`` at slow, on the block before its clock tree with every CLK pin
at the same arrival (129 rail crossings), against a 1 ps step, the
crossings moved by at most
0.02 ps with 2 ps, 0.17 ps with 5 ps, 0.72 ps with 10 ps, 2.8 ps with
20 ps and 18.8 ps with 50 ps. The same 2 ns took 106 s, 55 s, 37 s, 31 s
and 24 s, and 205 s at 1 ps (three runs at a time on the shared machine).
A smaller ``trtol`` with a larger step was both less accurate and not
faster.

Both runs use KLU and find their operating point by source stepping alone
(``.option gminsteps=0 klu``). On the whole block with its clock tree the
default solver's ordering left 149 thousand fill-ins in the matrix, against
18 thousand on the block before the tree, and a time step took about four
times as long as with KLU (19 thousand fill-ins). Its operating point
failed both gmin steppings and took about 14 minutes to reach by source
stepping, against 74 s by source stepping alone. On the cone neither setting
changed the run time (12 s to the operating point either way), and KLU
gave the same rail times to 0.1 ps.

The cone run stops at the earlier of the end of the last evaluation (the
earliest CLK fall in the cone) and the latest rail that could still agree
with the pass (the later of its two arrivals plus 5%, and 50 ps). A rail
past that point is reported as a failed measure.

Whole block
~~~~~~~~~~~

The block run measures clk's rise on every net that reaches a TEL cell's
CLK pin and prints it beside ``clock_arrival.csv``, and prints both rails
of every TEL_DFFR in the two measured cycles. It compares the worst input
and the second one with the pass within the cone's tolerances.

On the block with the 36-site TEL_DFFR the same command (2026-12-21, on the
pass of ``signoff run signoff/tel.toml``) found the worst input within the
tolerance at both corners and the second one (D of flop_s_0, vector 2671)
14.8 ps (typ) and 29.5 ps (slow) worse than the pass, with clk up to 56 ps
and 74 ps earlier at the TEL cells than ``clock_arrival.csv``. The tables
below are from the earlier block.

The run below is ``python3 -m tel.railtime.cone --block`` on 2026-12-21 on
the pass's runs of ``make delta`` (``--railtime`` pointing at
``build/signoff/tel.sim.railtime/spec/railtime``), with the block routed
with its clock tree and the 6 ns clock. The worst input is D of
``flop_s_1`` at vector 2798 at both corners. The second is D of
``flop_s_2``, at vector 3681 (typical) and 3941 (slow). Each corner took
344 cells and 4597 transistors, and 567 s (typical) and 613 s (slow) of one
thread for 28.2 ns, both corners at once.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Input
     - Block, typ
     - Pass, typ
     - Block, slow
     - Pass, slow
     - Tolerance, slow
     - Verdict, slow
   * - ``flop_s_1`` D, delta
     - -119.1 ps
     - -113.6 ps
     - -169.8 ps
     - -152.6 ps
     - 15.3 ps
     - outside
   * - asserted rail
     - 2006.4 ps
     - 2008.2 ps
     - 3248.8 ps
     - 3236.5 ps
     - 161.8 ps
     - within
   * - late rail
     - 1887.3 ps
     - 1894.7 ps
     - 3079.0 ps
     - 3084.0 ps
     - 154.2 ps
     - within
   * - ``flop_s_2`` D, delta
     - -102.8 ps
     - -101.9 ps
     - -143.7 ps
     - -116.4 ps
     - 11.6 ps
     - outside
   * - asserted rail
     - 1968.6 ps
     - 1987.9 ps
     - 3188.5 ps
     - 3187.4 ps
     - 159.4 ps
     - within
   * - late rail
     - 1865.8 ps
     - 1886.0 ps
     - 3044.8 ps
     - 3071.0 ps
     - 153.6 ps
     - within

At typical every figure lies within its tolerance. At slow both rails'
arrivals agree within 27 ps, but the block reads delta 17.2 ps and 27.3 ps
worse than the pass, outside the 10%, and the command exits 1. The block
run is outside CI and has no listed-miss row. Of the six other flip-flop
inputs in the two measured cycles, all rose in the order of S1 at slow,
with 4.0 ps to 207.5 ps of delta. At typical five did, with 15.1 ps to
130.8 ps, and D of ``flop_s_0`` at vector 2798 rose 14.6 ps in the wrong
order.

At slow clk rose on the TEL cells' clock nets 314.5 to 321.3 ps after the
port, where ``clock_arrival.csv`` gives 373.2 to 385.1 ps, and at typical
203.3 to 207.4 ps against 242.9 to 255.0 ps. The simulation lumps each
clock net and drives the port with a 10 ps edge, while OpenSTA times the
kit's Liberty with the wires' resistance. The difference (up to 70 ps) was
not traced further. The cone, whose CLK sources follow the report, had the
asserted rail of ``flop_s_1`` 59.7 ps and its late rail 49.1 ps later than
the whole block, and read delta 10.6 ps worse (-180.4 ps against
-169.8 ps).

