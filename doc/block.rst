S-box block
===========

The block is the test case that the library is judged on in a real layout.
It XORs six expanded bits E with six key bits K and passes the result
through S-box 1 of the Data Encryption Standard, as in *Secure Triple Track
Logic Robustness Against Differential Power and Electromagnetic Analyses*,
section 4. Every gate is a TEL cell, every signal a TEL pair, and the block
is placed and routed with OpenROAD in the double-height rows of the
template.

RTL
---

``block/sbox.v`` holds module ``sbox``. Bit 5 of ``e``, ``k`` and ``x = e ^ k``
is bit 1 of the standard's numbering, so the row of the S-box is
``{x[5], x[0]}`` and the column ``x[4:1]``. Bit 3 of ``s`` is the first
output bit of the standard. The table in the RTL and the one that the
function test reads (``tests/fixtures/des_s1.txt``) are both taken from
the table of S1 in *Data Encryption Standard (DES)*, FIPS PUB 46-3.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Width
     - Use
   * - e, k
     - 6
     - expanded data bits and key bits
   * - s
     - 4
     - S1 of e ^ k

Mapping
-------

Yosys flattens the RTL and maps it with ``abc -g AND,OR`` to two-input AND
and OR gates and inverters, with no kit cell. ``python -m tel.block`` reads
that netlist and builds the TEL core:

* an AND is a TEL_AND2,
* an OR is a TEL_AND2 whose input and output rails are swapped
  (a | b is the false rail of ~a & ~b),
* an inverter is a swap of the two rails and costs no cell.

Because Y of a TEL_AND2 rises with the later asserted input and Y_N with
the earlier late input, two input pairs that arrive at different times
shorten delta. The mapper therefore balances depth. Each gate sits at the
level after its deepest input, and an input pair from an earlier level
reaches it through a chain of TEL_INV cells used as buffers (the rails are
crossed at the input, so the value passes unchanged). One chain serves
every gate that needs a given node at a given level. All four output pairs
leave at the full depth. The mapper then checks that every cell takes all
of its input pairs from the level below and refuses the netlist otherwise.

Fanout above 6 cell inputs is split by copying the driver, working back
from the outputs level by level. A copy keeps the level of the original,
where a buffer would add one and unbalance every path through it. Each
output bit gets a driver of its own, so each output pair is the port's
own nets. The limit of 6 is a first choice. The S-box's own largest fanout
is 8, and the delta study will set the limit from the routed wire loads.

The core (module ``sbox_tel_core``) holds every TEL_AND2 and TEL_INV, with
the pairs ``e``/``e_n``, ``k``/``k_n`` and ``s``/``s_n`` and ``clk`` as
ports. The block top ``sbox_tel`` wraps it. For now the top's pins are the
core's pairs. SR2TEL_X1 on the inputs and TEL_DFFR on the outputs move into
the top as they are drawn. The mapper stops with a message when the Yosys
netlist holds a cell it does not know, a constant, an undriven net or a
loop, when an input drives more than the fanout limit, when a cell's input
pairs come from different levels, and when a row cell of the library has
no instance in the block.

The figures below are from ``python3 -m tel.block`` (``make block``) on
2026-12-20, written to ``build/block/mapping.txt``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Yosys gates (AND, OR, NOT)
     - 77, 79, 19
   * - TEL_AND2 (including 3 copies for fanout)
     - 159
   * - TEL_INV (balancing buffers)
     - 102
   * - depth in TEL_AND2 levels
     - 12
   * - largest fanout of a cell (limit)
     - 6 (6)
   * - largest fanout of an input pair
     - 2

The review of the plan found depth 11 and about 64 buffers for its own
mapping. Every Yosys script that was tried here gave depth 12, and placing
gates as late as possible instead of as early as possible needed 103
buffers, one more.

Function test
-------------

``tests/test_block.py`` compiles the mapped netlist in Icarus with the
zero-delay models of the cells (``verilog/TEL_AND2.v``, ``verilog/TEL_INV.v``)
and the testbench ``tests/cases/sbox_core_tb.v``. For each of the 4096
(E, K) vectors the testbench steps through one TEL cycle and prints the
output pairs at each step. The test compares them with S1 from the
fixture.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Expected (s, s_n)
   * - CLK low, every input rail low
     - both rails low
   * - CLK high, no input rail risen
     - both rails low
   * - asserted input rails high
     - exactly the rail of each output value high
   * - late input rails high
     - both rails high

The test runs on the core and on the top. It stays on the core when
SR2TEL_X1 and TEL_DFFR wrap it, because their settled outputs equal CLK
and their rail order lives only in specify delays. The fault
``mapper_or_rails`` maps every OR without its output swap, and the test
must then fail.

Floorplan and routing
---------------------

``block/place_route.tcl`` places and routes the block in OpenROAD, and
``block/merge_gds.py`` writes its layout. ``make block`` runs both after the
mapper:

.. code-block:: sh

   NETLIST=build/block/sbox_tel.v TOP=sbox_tel LEF_DIR=build/lef OUT_DIR=build/block \
       openroad -exit -no_init block/place_route.tcl
   $PYTHON_EXE block/merge_gds.py build/block/6_final.def build/block/6_final.gds --top sbox_tel

The script takes its inputs from the environment.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Variable
     - Default
     - Use
   * - NETLIST
     - build/block/sbox_tel.v
     - mapped netlist
   * - TOP
     - sbox_tel
     - top module
   * - LEF_DIR
     - build/lef
     - row cell LEF, every macro of which must have an instance
   * - SITE_LEF
     - lef/tel_site.lef
     - TelSite
   * - OUT_DIR
     - build/block
     - 6_final.odb, 6_final.def, 6_final.txt and the router's report
   * - SDC
     - block/sbox.sdc
     - constraints
   * - UTILISATION
     - 0.5
     - cell area over core area
   * - THREADS, SEED
     - 2, 1
     - threads, and the seed of the detailed router

The core is square at the stated utilisation. Its width is rounded up to
0.48 um and its height to a 7.56 um TelSite row pair. It starts at
(13.44, 15.12) um, a multiple of 0.48 um across and of 3.78 um up, so every
cell pin lies on the routing tracks. ``initialize_floorplan -site CoreSite
-additional_sites TelSite`` makes both kinds of row from the same origin.
The tracks are those of the kit's technology LEF, with Metal1, Metal3 and
Metal5 at a 0.42 um pitch and Metal2 and Metal4 at 0.48 um. The ORFS
platform's track file has the two pitches the other way round, which would
put the Metal2 tracks off the TEL pins.

The script reads no Liberty, so placement is not timing driven and clk is
routed from its pin as an ordinary net, with no clock tree. The TEL cells
have a Liberty now, but the script does not use it yet, and kit clock
buffers in single rows are still to come. The 4 ns
clock in ``block/sbox.sdc`` is a placeholder, and nothing is timed against
it yet.
The pins are placed on Metal2 at the top and bottom edges and on Metal3 at
the sides. After global and detailed placement, kit fill (sg13g2_decap_8,
decap_4, fill_2, fill_1) closes every gap in the rows, because the NWell of
neighbouring cells would otherwise leave notches below NW.b at the gaps.
check_placement must be clean before and after the fill.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 35

   * - Power grid
     - Layer
     - Width (um)
     - Placement
   * - rails
     - Metal1
     - 0.44
     - on every row edge
   * - ring, horizontal sides
     - Metal5
     - 2.2
     - 2.0 um from the core, VDD and VSS 2.0 um apart
   * - ring, vertical sides
     - TopMetal1
     - 2.2
     - as the Metal5 sides
   * - stripes
     - TopMetal1
     - 2.0
     - a VDD and VSS pair every 20 um, 2.0 um apart

Via stacks join the rails to the TopMetal1 ring and stripes, and TopVia1
joins the Metal5 ring to TopMetal1. With the rails alone, the VDD rails of
different rows stay apart and LVS finds separate wells. The ring is 2.2 um
wide, not 2 um, because Metal5 wider than 1.4 um needs two cuts to
TopMetal1, and two TopVia1 cuts need 2.1 um of TopMetal1. At 2 um pdngen
left the Metal5 ring without vias and dropped it. The block's VDD and VSS
pins are on the TopMetal1 ring. Metal5 and TopMetal1 carry nothing else,
which leaves them to the filter.

Signals are routed on Metal2 to Metal4. Global routing holds back half of
Metal2 and a third of Metal3 for the detailed router, which needs the room
around the pins and the grid's via stacks. The script fails if the router's
count or its report (5_route_drc.rpt) shows a violation, or if the report is
missing or cannot be read.

The merge reads the DEF with the kit's and the library's LEF and the ORFS
platform's layer map, empties every cell except the via cells, and reads the
kit's sg13g2_stdcell.gds and every GDS in build/gds in their place. It
writes build/block/6_final.gds with the top cell sbox_tel, and it fails if
a placed cell has no GDS. Block pins are on datatype 2 and their labels on
datatype 25, as in the kit's own cells.

The figures below are from ``make block`` on 2026-12-20 with 2 threads, in
``build/block/6_final.txt``, and from ``signoff run signoff/tel.toml`` on
the same day for the routed check.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - die
     - 147.36 x 151.20 um
   * - core
     - 120.48 x 120.96 um (14573 um2)
   * - cell area without fill, utilisation
     - 7207 um2, 0.495
   * - TEL_AND2, TEL_INV
     - 159, 102
   * - sg13g2_decap_8, decap_4, fill_2, fill_1
     - 450, 120, 138, 154
   * - routed wire, per net with wire ends (router's total)
     - 12873 um (12597 um)
   * - vias
     - 3175
   * - router violations by iteration
     - 124, 10, 16, 0
   * - place and route, merge
     - 88 to 104 s, under 1 s
   * - signoff routed check
     - LVS 4749 devices match, no DRC violation

The kit's DRC deck run on its own (``run_drc.py``) finds only the
minimum-density rules (AFil.g, M1.j to M5.j, TM1.c and TM2.c), once each
for the whole block, and the routed check does not judge density. The block
carries no density fill yet. Fill on Metal5 and TopMetal1 would take the
room of the filter cells, which are not drawn yet, so the fill is left open
in the ``release1:block`` row of the pending list.
