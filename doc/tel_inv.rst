TEL_INV
=======

TEL_INV is the differential domino inverter of the library. While CLK is low
both outputs are 0. After CLK rises, Y follows A_N and Y_N follows A, so the
rail order of the input pair passes to the output pair unchanged and the
inversion costs nothing but the swap of the rails.

.. include:: pins/TEL_INV.rst

Circuit
-------

Each rail is a footed domino stage. A pMOS on CLK precharges the dynamic
node (DYN, DYN_N) while CLK is low. While CLK is high, the input rail pulls
the node down through the evaluation nMOS and the CLK footer. The output
inverter drives Y, and a weak keeper pMOS, gated by Y, holds the node high
when the input stays low. The two rails are identical, so both dynamic nodes
and both outputs carry the same devices and the same wiring.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Devices
     - Role
     - W / L (um)
     - Reason
   * - MN1, MN4
     - CLK footer
     - 0.50 / 0.13
     - one contact row, and the nMOS row stays below the three wiring levels
   * - MN2, MN5
     - evaluation on A_N, A
     - 0.50 / 0.13
     - the two-high stack must win clearly against the keeper
   * - MP1, MP4
     - precharge on CLK
     - 0.80 / 0.13
     - shares the pMOS strip and its width with the output pMOS
   * - MP2, MP5
     - keeper on Y, Y_N
     - 0.15 / 0.26
     - see below
   * - MN3, MN6
     - output inverter
     - 0.50 / 0.13
     - the falling output edge comes at precharge and is not timed
   * - MP3, MP6
     - output inverter
     - 0.80 / 0.13
     - drives the rising edge that carries the data, two contacts

The keeper is the narrowest device the rules allow (Act.a) at twice the
minimum length. A first sizing at 0.80 / 0.52 um, on the full pMOS strip,
made the input-to-output evaluation 91% slower at typ and 103% slower at
slow than with no keeper, because its gate loads Y and it fights the
evaluation stack. At 0.15 / 0.26 um the slowdown is about 11%, and the keeper
still holds the dynamic node against half a volt on the quiet input (table
below). The pMOS strip is narrowed to 0.15 um under the keeper gate only.

Layout
------

The cell is 7 sites wide (3.36 by 7.56 um) in the double-height template.
The lower row holds the true rail and the upper row the false rail, drawn
as its mirror about the VDD rail. In each row the contact columns and gates
are, from the left:

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Column
     - x (um)
     - nMOS row
     - pMOS row
   * - 1
     - 0.450
     - VSS
     - VDD
   * - 2
     - 0.705
     - CLK gate (footer)
     - CLK gate (precharge)
   * - 3
     - 0.960
     - footer node, no contact
     - DYN
   * - 4
     - 1.350
     - A_N gate
     - keeper gate, on a strip narrowed to 0.15 um
   * - 5
     - 1.740
     - DYN
     - VDD
   * - 6
     - 2.250
     - VSS, after a break in the nMOS strip
     - VDD
   * - 7
     - 2.505
     - output gate
     - output gate
   * - 8
     - 2.760
     - Y
     - Y

The CLK gate is one GatPoly line through both rows. It crosses the VDD rail
through a gap in the well tap. Between the nMOS and pMOS rows three Metal1
levels carry, from the bottom, the A_N pad (y = 1.26), DYN (y = 1.60) and
the keeper's Y pad (y = 1.94). The ordering lets DYN reach the output gate
under the Y wire and Y reach the keeper over the DYN wire without a
crossing in Metal1. Every position follows from the rule table and the
template. The generator computes them and refuses a layout whose pins
cannot reach a track.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - Metal2 track x (um)
     - Metal1 strip
   * - CLK
     - 0.48
     - one strip in each row, joined inside the cell by the CLK gate
   * - A_N, A
     - 0.96
     - over the footer node, down to the rail clearance
   * - Y, Y_N
     - 2.88
     - over the output column

Figures
-------

The figures below come from ``make sizing`` (the testbench
``benches/tel_inv_sizing.sp`` on the schematic, run on 2026-12-20). They are
schematic figures, without the wiring of the layout, and serve the sizing.
The Liberty of the extracted cell comes later. The testbench drives a 4 ns
clock, inputs whose first rail rises 100 ps after CLK and whose second rail
follows 300 ps later, with 50 ps edges, and 5 fF on each output. Both data
values give the same delays to six digits. Before the cell is simulated,
every measurement of the testbench is applied to ideal RC stages and
switched capacitors whose answers are closed forms (RC ln 2, RC ln 10, a
300 ps delta, C times VDD, a 25% slowdown, known minima and crossings), and
the run fails if one of them is off by more than 2%.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to asserted output, 50% (ps)
     - 193.5
     - 244.9
   * - CLK to late output, 50% (ps)
     - 492.9
     - 542.9
   * - output delta for a 300 ps input delta (ps)
     - 299.4
     - 298.0
   * - input to output, 50%, with keepers (ps)
     - 93.5
     - 144.9
   * - the same without keepers (ps)
     - 84.3
     - 130.0
   * - charge from VDD per cycle, value 1 / value 0 (fC)
     - 31.658 / 31.655
     - 28.126 / 28.123
   * - lowest DYN over a 2 us evaluation, input low (of VDD)
     - 1.000
     - 1.000
   * - quiet-input level that pulls DYN below 90% of VDD (of VDD)
     - 0.472
     - 0.485
   * - the same without keepers (of VDD)
     - 0.193
     - 0.158

Without keepers the dynamic node holds through 2 us at both corners (0.987
of VDD at slow), so leakage alone does not call for a keeper at this
length of evaluation. The keeper is there for noise on the quiet input,
which it raises from about 0.16 to about 0.47 of VDD.

The area is the figure TEL_INV.area_um2 of ``signoff run signoff/tel.toml``
on 2026-12-20: 25.40 um2, 4.67 times sg13g2_inv_1 (5.44 um2) against a
budget of 6 times.
