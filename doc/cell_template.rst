Cell template
=============

Every TEL cell is a double-height cell that spans two 3.78 um rows of
sg13g2_stdcell. The lower row is the kit row as drawn, and the upper row is
its mirror about the shared VDD rail at y = 3.78 um. The lower row holds the
true-rail half of the cell (nMOS near y = 0, pMOS near the middle) and the
upper row holds the false-rail half. Because the frame matches the kit cells
edge for edge, kit inverters, buffers and fill cells abut a TEL cell in
either of its rows.

The frame is drawn by ``tel.template`` from ``tech/tel_template.toml``. All
values are in um, with the origin at the lower left corner of the cell and W
the cell width.

Site
----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - SITE
     - TelSite, CLASS CORE, 0.48 by 7.56, SYMMETRY Y
   * - Cell height
     - 7.56 (two CoreSite rows of 3.78)
   * - Cell width
     - a multiple of 0.48
   * - prBoundary
     - x from 0 to W, y from 0 to 7.56

Rails
-----

Both rails are Metal1 over the full cell width, 0.44 wide and centred on the
row edges.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Rail
     - y from
     - y to
   * - VSS, lower
     - -0.22
     - 0.22
   * - VDD
     - 3.56
     - 4.00
   * - VSS, upper
     - 7.34
     - 7.78

The two VSS rails are not connected inside the cell. They meet only in the
power grid above, so VSS is declared as joined in the sign-off
configuration.

Wells and implants
------------------

One NWell covers the pMOS regions of both rows and the well tap under the
VDD rail. pSD covers the pMOS regions and the substrate taps. The nMOS
devices and the well tap lie outside pSD.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Region
     - y from
     - y to
     - x
   * - NWell
     - 1.75
     - 5.81
     - -0.24 to W + 0.24
   * - pSD, lower pMOS
     - 1.76
     - 3.60
     - -0.07 to W + 0.07
   * - pSD, upper pMOS
     - 3.96
     - 5.80
     - -0.07 to W + 0.07
   * - pSD, lower substrate tap
     - -0.18
     - 0.18
     - -0.07 to W + 0.07
   * - pSD, upper substrate tap
     - 7.38
     - 7.74
     - -0.07 to W + 0.07

Taps
----

The kit has no tap cell, so every cell taps itself. A ptap Activ strip lies
under each VSS rail and an ntap Activ strip under the VDD rail, each over
the full cell width. Tap contacts are centred at x = 0.24 + 0.48 k wherever
the strip encloses them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tap
     - y from
     - y to
   * - ptap, lower
     - -0.15
     - 0.15
   * - ntap
     - 3.63
     - 3.93
   * - ptap, upper
     - 7.41
     - 7.71

The ntap strip is cut only where a GatPoly line crosses the VDD rail. The
CLK line of every cell does so, because CLK reaches both halves of the cell
on GatPoly through a gap in the strip. A cell passes the x ranges of its
crossings to the frame as gaps, and the generator refuses a remaining tap
piece narrower than Act.a.

Pins and tracks
---------------

Signal pins are drawn on Metal1. Each pin has a strip that covers a Metal2
track at x = 0.48 k and at least two Metal1 tracks at y = 0.42 k, for
integer k. The strip is wide enough to hold a Via1 centred on the Metal2
track (V1.a plus V1.c on each side, 0.21), and at one of the Metal1 tracks
it also holds the Via1 with its endcap (V1.c1) above and below. The
generator refuses a cell whose pin has no such strip. The row height of 3.78 is 9 Metal1 tracks and the cell height of 7.56 is 18, so
the Metal1 tracks stay on one grid across every row. Metal1 that is neither
a pin nor a rail must be given an OBS in the LEF. Metal2 inside a cell is
an OBS too, except where it belongs to a pin's own net, in which case it is
part of that pin's port. Cell Metal2 stays at least V1.a/2 + V1.c1 + Mn.b
(0.355) from the centre line of every rail, where the power grid drops its
Via1 stacks, so a signal crosses a rail on GatPoly through a gap in the well
tap.

Layers over the cells
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Layers
     - Use
   * - Metal2 to Metal4
     - signal routing by the router
   * - Metal5, TopVia1, TopMetal1
     - the filter, where a TEL_DECAP_MIM is placed

Logic cells leave Metal5 and above free, so the logic cells are identical in
the filtered and unfiltered blocks. The LEF of TEL_DECAP_MIM blocks Metal5,
TopVia1 and TopMetal1.

Orientation and placement
-------------------------

In R0 the true-rail half is in the lower row and the false-rail half is in
the upper row, mirrored about y = 3.78. Where the two halves are logical
mirror images, the drawing is mirrored too, so the two dynamic nodes and the
two outputs see equal capacitance.

A cell is placed only on a row pair whose lower row has VSS at its bottom
edge, in R0 or MX. The floorplan adds TelSite rows with
``initialize_floorplan -additional_sites TelSite``, and these rows start in
R0, so the placer puts double-height cells only on such row pairs. In MX the
false-rail half is in the lower row. Because the rails, wells, implants and
taps are symmetric about y = 3.78, the frame is the same in both
orientations.

Match with sg13g2_stdcell
-------------------------

Each lower-row edge equals the kit value, and each upper-row edge is the kit
value mirrored about y = 3.78 (7.56 less the kit value). Kit values are those
of sg13g2_inv_1 in the kit GDS, and of CoreSite and the routing layers in the
kit LEF. The rail values are taken where each rail meets the cell's left
edge, because the rails of sg13g2_inv_1 merge with its source wiring.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Edge
     - Template
     - Kit value
     - Relation
   * - row height
     - 3.78
     - 3.78 (CoreSite)
     - equal
   * - site width
     - 0.48
     - 0.48 (CoreSite)
     - equal
   * - VSS rail, lower
     - -0.22 to 0.22
     - -0.22 to 0.22
     - equal
   * - VDD rail
     - 3.56 to 4.00
     - 3.56 to 4.00
     - equal, and its own mirror
   * - VSS rail, upper
     - 7.34 to 7.78
     - -0.22 to 0.22
     - mirror
   * - NWell bottom
     - 1.75
     - 1.75
     - equal
   * - NWell top
     - 5.81
     - 1.75
     - mirror
   * - NWell overhang in x
     - 0.24
     - 0.24
     - equal
   * - pSD, lower pMOS
     - 1.76 to 3.60
     - 1.76 to 3.60
     - equal
   * - pSD, upper pMOS
     - 3.96 to 5.80
     - 1.76 to 3.60
     - mirror
   * - pSD, lower substrate tap
     - -0.18 to 0.18
     - -0.18 to 0.18
     - equal
   * - pSD, upper substrate tap
     - 7.38 to 7.74
     - -0.18 to 0.18
     - mirror
   * - pSD overhang in x
     - 0.07
     - 0.07
     - equal
   * - ptap Activ, lower
     - -0.15 to 0.15
     - -0.15 to 0.15
     - equal
   * - ptap Activ, upper
     - 7.41 to 7.71
     - -0.15 to 0.15
     - mirror
   * - ntap Activ
     - 3.63 to 3.93
     - 3.63 to 3.93
     - equal, and its own mirror
   * - first tap contact centre
     - 0.24
     - 0.24
     - equal
   * - Metal1 track pitch (horizontal)
     - 0.42
     - 0.42
     - equal
   * - Metal2 track pitch (vertical)
     - 0.48
     - 0.48
     - equal

GDS layers
----------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Layer
     - Number
     - Datatype
   * - Activ
     - 1
     - 0
   * - GatPoly
     - 5
     - 0
   * - Cont
     - 6
     - 0
   * - Metal1
     - 8
     - 0
   * - Metal1 pin
     - 8
     - 2
   * - Metal1 text
     - 8
     - 25
   * - pSD
     - 14
     - 0
   * - NWell
     - 31
     - 0
   * - prBoundary
     - 189
     - 4
