TEL_AND2
========

TEL_AND2 is the differential domino AND of the library. While CLK is low
both outputs are 0. After CLK rises, Y rises once A and B are both high and
Y_N rises once A_N or B_N is high. Because every input rail rises in every
evaluation, both outputs are high at the end of it, and the output pair
carries its value in the order of the two rises. An OR is the same cell with
the rails of every pair swapped.

.. include:: pins/TEL_AND2.rst

Circuit
-------

Each rail is a footed domino stage with its own dynamic node (DYN, DYN_N), a
pMOS precharge on CLK, a weak keeper pMOS gated by the rail's output and an
output inverter, as in TEL_INV. The true rail pulls DYN down through A and B
in series above a CLK footer. The false rail pulls DYN_N down through A_N or
B_N, and each of the two branches has a CLK footer of its own, so that the
parallel devices fit one diffusion strip with DYN_N at both ends (see
Layout).

The two halves are not mirror images, so the widths were chosen on the
extracted cell to bring the single-input delays of the two rails together.
The three-high stack of the true rail is 0.75 um wide and each two-high
branch of the false rail 0.55 um. In a trial at 0.50 um the branches, which
carry two drains and a longer wire on DYN_N, were about 15 ps slower than
the true rail at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Devices
     - Role
     - W / L (um)
     - Reason
   * - MN1
     - CLK footer, true rail
     - 0.75 / 0.13
     - part of the three-high stack
   * - MN2, MN3
     - evaluation on B, A
     - 0.75 / 0.13
     - 1.5 times the branch of TEL_INV, so that three in series match two
   * - MN5, MN7
     - CLK footers, false rail
     - 0.55 / 0.13
     - one for each branch, on the strip of its branch
   * - MN6, MN8
     - evaluation on A_N, B_N
     - 0.55 / 0.13
     - sized against the true rail on the extracted cell
   * - MP1, MP4
     - precharge on CLK
     - 0.80 / 0.13
     - shares the pMOS strip and its width with the output pMOS
   * - MP2, MP5
     - keeper on Y, Y_N
     - 0.15 / 0.26
     - the keeper of TEL_INV, see below
   * - MN4, MN9
     - output inverter
     - 0.50 / 0.13
     - the falling output edge comes at precharge and is not timed
   * - MP3, MP6
     - output inverter
     - 0.80 / 0.13
     - drives the rising edge that carries the data

The cell has 15 devices.

Order of the series stack
-------------------------

A is next to DYN and B next to the footer. In TEL order neither input is the
last to arrive in general. B is last for the value (1, 0), A for (0, 1),
and for (1, 1) and (0, 0) both rise together, which a depth-balanced block
makes the usual case. The choice therefore does not favour a data value. It
fixes which single-input delay is the faster one. When A is last, B and the
footer already conduct, MID is low, and only DYN has to discharge. When B is
last, A already connects MID to DYN, so both discharge together, which costs
5.5 ps at the slow corner (A to Y 169.7 ps, B to Y 175.1 ps).

MID is low at the end of every evaluation, because both inputs are then
high. In the case (1, 0), A rises a delta before B and DYN shares its charge
with MID. The drawing keeps MID short (0.35 um of diffusion between the A and
B gates, the pitch of their pads), and the keeper testbench drives the worst
case, with MID discharged before the evaluation. DYN then stays above 0.997
of VDD at both corners, and Y stays below 0.004 of VDD. Without keepers DYN
even ends above VDD, because the edge of A, coupled onto DYN through the gate
overlap and the wiring, lifts it by more than MID takes away.

Keeper
------

The keepers are those of TEL_INV, the narrowest device the rules allow at
twice the minimum length. On the extracted cell they raise the level of a
quiet input that pulls a dynamic node below 90% of VDD from about 0.15 to
0.20 of VDD to about 0.44 to 0.47 of VDD (table below). Leakage alone does
not call for a keeper. Over a 2 us evaluation with A low and B high, the
lowest DYN without keepers is 0.982 of VDD at the slow corner.

Layout
------

The cell is 8 sites wide (3.84 by 7.56 um) in the double-height template.
The lower row holds the true rail and the upper row the false rail, which is
drawn in the coordinates of the lower row and mirrored about the VDD rail.
The CLK gate is one GatPoly line at x = 1.070 through both rows. It crosses
the VDD rail through a gap in the well tap.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - x (um)
     - nMOS, lower row (true rail)
     - nMOS, upper row (false rail)
   * - 0.285
     -
     - DYN_N
   * - 0.540
     -
     - A_N gate, its pad at 0.675
   * - 0.815
     - VSS
     -
   * - 1.070
     - CLK gate (footer)
     - CLK gate (footer of A_N)
   * - 1.325
     -
     - VSS, shared by both footers
   * - 1.465
     - B gate
     -
   * - 1.580
     -
     - CLK gate (footer of B_N)
   * - 1.945
     - A gate
     -
   * - 2.110
     -
     - B_N gate, its pad at 1.975
   * - 2.335
     - DYN
     -
   * - 2.365
     -
     - DYN_N
   * - 2.845, 2.875
     - VSS, after a break in the strip
     - VSS, after a break in the strip
   * - 3.100, 3.130
     - output gate
     - output gate
   * - 3.355, 3.385
     - Y
     - Y_N

The second footer gate of the false rail reaches the CLK line by a short
GatPoly bar just clear of the strip, over the VSS contact. The A_N and B_N
gates sit at the contacted pitch from their DYN_N contacts, with their pads
offset towards the footers, which keeps the two drains on DYN_N short.

Both pMOS rows are alike, with VDD at 0.815, the CLK gate (precharge) at
1.070, DYN or DYN_N at 1.325, the keeper gate at 1.715 on a strip narrowed
to 0.15 um, and VDD at 2.105, followed by the output inverter. Between the
nMOS and pMOS rows three Metal1 levels carry, from the bottom, the input pads
(y = 1.51), the dynamic node (y = 1.85) and the keeper's output pad
(y = 2.19), as in TEL_INV. In the upper row these levels lie at their
mirrored heights.

Pins and tracks
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - Metal2 track x (um)
     - Metal1 strip
   * - CLK
     - 0.96
     - lower row only, over the VSS and VDD column, joined to the upper row by
       the CLK gate
   * - B, A
     - 1.44, 1.92
     - over the series stack, down to the rail clearance
   * - A_N, B_N
     - 0.96, 1.92
     - over the footer nodes, down to the rail clearance
   * - Y, Y_N
     - 3.36
     - over the output column

Two strips in different rows may share a track, as A and B_N do.

Figures
-------

The figures below come from the testbenches ``benches/tel_and2_rails.sp``
and ``benches/tel_and2_keeper.sp``, run as ``ngspice -b`` on 2026-12-20 on
the netlist that ``signoff extract`` wrote for the layout described here.
Both drive the extracted cell with 50 ps input edges and 5 fF on each
output. Before the cell is simulated, each testbench applies every one
of its measurements, with the same statements, to ideal parts whose answers
are closed forms (RC stages behind delay lines and switched steps, a network
of known capacitors, behavioural dynamic nodes with set droops and gains),
and stops if one of them is off by more than 2%. A measurement that finds no
crossing stops the run as well.

The rails testbench runs a 4 ns clock through the four values of (A, B) in
TEL order, each asserted rail 100 ps after CLK and each late rail 300 ps
after that, and then one cycle with A, B and A_N high before CLK rises. Each single-input
delay is taken from the cycle in which the side input is settled, as the
arcs check of signoff simulates it: A to Y with B already high, A_N to Y_N
with B_N low.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (50% to 50%, ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - A to Y, B high
     - 108.1
     - 169.7
   * - B to Y, A high
     - 111.9
     - 175.1
   * - A_N to Y_N, B_N low
     - 111.1
     - 176.3
   * - B_N to Y_N, A_N low
     - 110.8
     - 175.6
   * - true less false rail, A arcs
     - -3.1
     - -6.6
   * - true less false rail, B arcs
     - 1.1
     - -0.5
   * - A and B together to Y
     - 117.3
     - 184.4
   * - simultaneous-arrival penalty against A to Y (%)
     - 8.5
     - 8.7
   * - A_N and B_N together to Y_N
     - 81.2
     - 124.8
   * - CLK rise to Y, inputs settled
     - 116.7
     - 183.4
   * - CLK rise to Y_N, inputs settled
     - 113.4
     - 179.2
   * - CLK fall to Y
     - 91.6
     - 145.1
   * - CLK fall to Y_N
     - 87.7
     - 139.0

The single-input delays of the two rails lie within 7 ps of each other at the
slow corner, well inside the 60 ps within which the design review's model of
the balanced block keeps its rail order. When both pairs arrive together the
series and the parallel network differ by 59.6 ps at the slow corner (184.4
against 124.8 ps), and the output delta for a 300 ps input delta depends on
the value:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Output delta, late less asserted rail (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - (A, B) = (1, 1)
     - 263.9
     - 240.4
   * - (1, 0)
     - 301.1
     - 299.5
   * - (0, 1)
     - 296.9
     - 293.4
   * - (0, 0)
     - 333.5
     - 353.7

For (1, 1) the asserted Y waits for both series inputs, while the late Y_N
rises through both branches at once, so the cell gives up 60 ps of delta at
the slow corner. For (0, 0) it gains 54 ps. The delta study must carry this
loss along every path of ANDs with output 1 and ORs with output 0.

Wiring capacitance of the extracted netlist, the sum of its capacitors on
each net, is the same at both corners:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Nets
     - true (fF)
     - false (fF)
     - difference (fF)
   * - DYN, DYN_N
     - 1.466
     - 1.747
     - -0.281
   * - Y, Y_N
     - 0.970
     - 0.982
     - -0.012

DYN_N carries more wire than DYN because it joins two drains at the ends of
its strip. The wider false-rail branches make up for it in delay.

The keeper testbench first discharges MID, with B high alone during one
evaluation, and then raises A while B stays low. It then holds CLK high for
2 us, with one quiet input ramped from 0 to VDD/2 in the noise cells. Its
figures are fractions of VDD:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - lowest DYN, A rising after MID was discharged
     - 0.998
     - 0.998
   * - the same without keepers
     - 1.091
     - 1.097
   * - quiet A (B high) that pulls DYN below 90% of VDD
     - 0.442
     - 0.450
   * - the same without keepers
     - 0.187
     - 0.149
   * - quiet A_N (B_N low) that pulls DYN_N below 90% of VDD
     - 0.463
     - 0.475
   * - the same without keepers
     - 0.200
     - 0.166
   * - lowest DYN over a 2 us evaluation, A low, B high
     - 1.000
     - 1.000
   * - the same without keepers
     - 1.037
     - 0.982
   * - lowest DYN_N over a 2 us evaluation, inputs low
     - 1.000
     - 1.000
   * - the same without keepers
     - 1.030
     - 0.975

Area
----

The area is the figure TEL_AND2.area_um2 of signoff's lvs check, from
``signoff run`` on 2026-12-20 on a copy of the sign-off configuration that
lists TEL_AND2 beside TEL_INV: 29.03 um2. That is 1.60 times sg13g2_and2_1
plus sg13g2_or2_1 (18.14 um2), against a budget of 2.5 times.
