S-box block
===========

The block is the test case that the library is judged on in a real layout.
It XORs six expanded bits E with six key bits K and passes the result
through S-box 1 of the Data Encryption Standard, as in *Secure Triple Track
Logic Robustness Against Differential Power and Electromagnetic Analyses*,
section 4. Every gate is a TEL cell and every signal inside the core a TEL
pair. The single-rail inputs enter through kit latches and SR2TEL_X1
converters, the results are held in TEL_DFFR, and the block is placed and
routed with OpenROAD in the kit's rows and the double-height rows of the
template.

RTL
---

``block/sbox.v`` holds module ``sbox``. Bit 5 of ``e``, ``k`` and ``x = e ^ k``
is bit 1 of the standard's numbering, so the row of the S-box is
``{x[5], x[0]}`` and the column ``x[4:1]``. Bit 3 of ``s`` is the first
output bit of the standard. The table in the RTL and the one that the
function test reads (``block/des_s1.txt``) are both taken from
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
   * - s, s_n
     - 4
     - S1 of e ^ k as TEL pairs, stored at the clk fall and launched at the
       next clk rise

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
ports. The block top ``sbox_tel`` takes single-rail ``e`` and ``k`` and
turns each bit into a TEL pair before the core. Each bit passes through a
kit latch that is transparent while clk is low and then through an
SR2TEL_X1, whose true and false rails drive the core's pair of that bit.
The latch holds through the evaluation, so D of every converter changes only
while clk is low, whatever drives the block's pin. The latches' active-low
reset is tied off through one sg13g2_tiehi. Each output pair of the core
(``s_pair``/``s_pair_n``) drives D and D_N of a TEL_DFFR, which takes the
rail that rises first while clk is high and stores it when clk falls. Q and
Q_N of the flops are the top's output pairs ``s`` and ``s_n``, so the
result of one evaluation leaves the block in TEL order after the next clk
rise. The flops' RESET_B is tied off by the same sg13g2_tiehi as the
latches'.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Instance
     - Cell
     - Connections
   * - latch_e_0 to latch_e_5, latch_k_0 to latch_k_5
     - sg13g2_dllrq_1
     - D on the input bit, GATE_N on clk, RESET_B on reset_off,
       Q on ``e_held`` or ``k_held``
   * - convert_e_0 to convert_e_5, convert_k_0 to convert_k_5
     - SR2TEL_X1
     - D on the latch's Q, CLK on clk, Y and Y_N on the core's pair
       (``e_pair``/``e_pair_n``, ``k_pair``/``k_pair_n``)
   * - flop_s_0 to flop_s_3
     - TEL_DFFR
     - D and D_N on the core's output pair (``s_pair``/``s_pair_n``), CLK on
       clk, RESET_B on reset_off, Q and Q_N on the output pair
       (``s``/``s_n``)
   * - tie_reset
     - sg13g2_tiehi
     - L_HI on reset_off
   * - core
     - sbox_tel_core
     - the TEL core

The mapper stops with a message when the Yosys netlist holds a cell it does
not know, a constant, an undriven net or a loop, when an input drives more
than the fanout limit, when a cell's input pairs come from different levels,
when a port name clashes with a net of the core or the top, and when a row
cell of the library has no instance in the block. Before it writes the top,
it checks that every input bit feeds exactly one latch on clk and reset_off,
that the latch feeds exactly one converter on clk, that the converter drives
the true and false rail of that bit in that order, that every output pair
of the core feeds exactly one TEL_DFFR, on D and D_N in that order, with CLK
on clk and RESET_B on reset_off, whose Q and Q_N are that bit of the output
pair, and that one sg13g2_tiehi drives reset_off.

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
   * - SR2TEL_X1, TEL_DFFR, sg13g2_dllrq_1, sg13g2_tiehi in the top
     - 12, 4, 12, 1

The review of the plan found depth 11 and about 64 buffers for its own
mapping. Every Yosys script that was tried here gave depth 12, and placing
gates as late as possible instead of as early as possible needed 103
buffers, one more.

Function test
-------------

``tests/test_block.py`` compiles the core in Icarus with the zero-delay
models of the cells (``verilog/TEL_AND2.v``, ``verilog/TEL_INV.v``) and the
testbench ``tests/cases/sbox_core_tb.v``. For each of the 4096 (E, K)
vectors the testbench steps through one TEL cycle and prints the output
pairs at each step. The test compares them with S1 from the fixture.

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

This test runs on the core alone. The settled outputs of SR2TEL_X1 and
TEL_DFFR equal CLK and the rail order of SR2TEL_X1 lives only in specify
delays, so without them the top would show both rails of every pair rising
together. The fault
``mapper_or_rails`` maps every OR without its output swap, and the test
must then fail.

The top has a test of its own with delays. Icarus compiles it with
``-gspecify`` and the testbench ``tests/cases/sbox_top_tb.v``, the TEL
cells' models with their specify delays, the kit's ``sg13g2_stdcell.v`` and
``sg13g2_udp.v`` read as libraries from the PDK, and ``verilog/SR2TEL_X1.v``,
whose ``if (D)`` and ``if (!D)`` delays come from the typical Liberty.

The testbench runs at the block's clock (6 ns, 4 ns high). Eight vectors are run,
chosen so that every bit of e and k takes both values. Each vector is
applied 50 ps after the preceding CLK rise, well inside the hold of the
converters, and so reaches them only through the latches. During each
evaluation the testbench samples every 1 ps and records when each rail of
the core's input pairs (``dut.core.e``, ``dut.core.e_n``, ``dut.core.k``,
``dut.core.k_n``) and of the output pairs rises. The test requires:

* every rail low at the end of discharge,
* D of every converter (``dut.convert_e_0.D`` and so on) equal to the
  vector's bit at the CLK rise and unchanged while CLK is high,
* for each core input pair, the rail that the bit selects rising before the
  other,
* for each output pair of the core (``dut.core.s``, ``dut.core.s_n``), the
  rail of S1 of the latched vector rising before the other, and both rails
  risen before CLK falls.

A second run of the same testbench on a top whose converter of e[3] takes
its D straight from the pin must report D changing while CLK is high.
Under the mapper fault this test fails too. In a run made before the
converter had its Liberty, with a model that carried its schematic delays,
11 output pairs of the eight vectors came out in the wrong order.

The figures below are from the top's testbench on ``build/block/sbox_tel.v``
on 2026-12-20, compiled as the test compiles it.
Times are in ps after the CLK rise.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - asserted rail at a core input pair
     - 119 to 121
   * - late rail at a core input pair
     - 424 to 426
   * - asserted rail at an output pair
     - 1517 to 1535
   * - late rail less asserted rail at an output pair
     - 263 to 293
   * - changes of a converter's D while CLK is high
     - 0

The flops get a third test, over all 4096 vectors, from the testbench
``tests/cases/sbox_store_tb.v`` compiled as the top's test is, with
``verilog/TEL_DFFR.v`` added. The model of TEL_DFFR keeps its state in
named regs: an arbiter that the first of D and D_N to rise sets while CLK
is high (x if both rise at once) and that CLK low clears, a master that a
decision sets, and ``stored``, which takes the master while CLK is low.
RESET_B low clears the master and ``stored`` at once. Each vector is applied
while clk is low, clk is then high for 4 ns and low for 2 ns (the block's clock), and 1 ns after
each fall the testbench prints ``dut.flop_s_0.stored`` to
``dut.flop_s_3.stored``. The test requires S1 of the vector in the four
stored bits. The order at the flops comes only from the cells' specify
delays. Compiled without ``-gspecify`` (a run on 2026-12-20), every stored
bit of the 4096 vectors was x, because both rails of every pair rose in the
same time step. A second run with D and D_N of flop_s_2 crossed must miss on
every vector, and under the fault ``mapper_or_rails`` the test fails too
(3872 of 4096 vectors on 2026-12-20).

The model itself is tested with ``tests/cases/dffr_model_tb.v``, which
steps one TEL_DFFR through D first, D_N first, a lone rail, no rail, both
rails at once, and RESET_B low in either phase of clk, and reads ``stored``,
Q and Q_N after each step. It runs on the model generated from the
definition and, with ``-gspecify``, on ``verilog/TEL_DFFR.v``.

Floorplan and routing
---------------------

``block/place_route.tcl`` places and routes the block in OpenROAD with a
clock tree on clk and extracts its parasitics, ``block/merge_gds.py`` writes
its layout, and ``block/clock_report.tcl`` reports the clock at every TEL
cell. ``make block`` runs all three after the mapper:

.. code-block:: sh

   NETLIST=build/block/sbox_tel.v TOP=sbox_tel LEF_DIR=build/lef OUT_DIR=build/block \
       openroad -exit -no_init block/place_route.tcl
   $PYTHON_EXE block/merge_gds.py build/block/6_final.def build/block/6_final.gds --top sbox_tel
   openroad -exit -no_init block/clock_report.tcl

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
     - 6_final.odb, 6_final.def, 6_final.v, 6_final.spef, 6_final.txt and
       the router's report
   * - SDC
     - block/sbox.sdc
     - constraints
   * - TEL_LIBERTY
     - lib/tel_typ_1p20V_25C.lib
     - the library's typical Liberty, read with the kit's
       sg13g2_stdcell_typ_1p20V_25C.lib
   * - FLOW_HOME
     - /opt/orfs/flow
     - OpenROAD-flow-scripts, whose ihp-sg13g2 platform gives setRC.tcl and
       the extraction rules
   * - UTILISATION
     - 0.5
     - cell area over core area
   * - THREADS, SEED
     - 2, 1
     - threads, and the seed of the detailed router

The row cells (TEL_AND2, TEL_INV, SR2TEL_X1, TEL_DFFR) are double-height and are
placed in TelSite rows. The kit latches and the tie cell are single-height
and are placed in CoreSite rows among them. The script needs nothing
particular for either, because the kit cells come from the kit's LEF and
only the macros of LEF_DIR count as row cells. TEL_DFFR (36 sites) is the
only row cell with Metal2 inside. Its LEF carries the Metal2 of CLK and
RESET_B in those pins' ports and the rest as OBS, which the router keeps
clear of. The Metal1 of RESET_B lies wholly under its own Metal2, so with
that Metal2 as an OBS the router found no access point on RESET_B and
stopped before routing. ``tests/test_block_layout.py``
places, routes and merges a small top (``tests/cases/block_layout_latch.v``)
with two latches and the tie cell beside TEL_INV cells, and requires every
kit cell on a 3.78 um row and every TEL cell on a 7.56 um row pair.

The core is square at the stated utilisation. Its width is rounded up to
0.48 um and its height to a 7.56 um TelSite row pair. It starts at
(13.44, 15.12) um, a multiple of 0.48 um across and of 3.78 um up, so every
cell pin lies on the routing tracks. ``initialize_floorplan -site CoreSite
-additional_sites TelSite`` makes both kinds of row from the same origin.
The tracks are those of the kit's technology LEF, with Metal1, Metal3 and
Metal5 at a 0.42 um pitch and Metal2 and Metal4 at 0.48 um. The ORFS
platform's track file has the two pitches the other way round, which would
put the Metal2 tracks off the TEL pins.

Placement is not timing driven. The clock in ``block/sbox.sdc`` has a
period of 6 ns and a high phase of 4 ns (duty 2/3), set from the completion
figures of the delta study at the slow corner.

The SDC states how the inputs are captured. Every bit of e and k is held by
its latch while clk is high, so the input delays of e and k are given
against the falling edge of clk, from 0 to 1.0 ns after it. D of every
SR2TEL_X1 then changes only while clk is low, and never inside the
converter's hold after the rise. OpenSTA refuses an input delay while no
Liberty is read, so the SDC sets the input delays only once a Liberty has
been read. A run of OpenSTA (``sta``) on 2026-12-20 that read the kit's
sg13g2_stdcell_typ_1p20V_25C.lib and the library's typical Liberty took them
as intended. The path from e[0] ends at latch_e_0, a negative
level-sensitive latch, and borrows 1.0 ns of its transparent phase (1.92 ns
at most), and its hold against the clk rise has 2.07 ns of slack.

The pins are placed on Metal2 at the top and bottom edges and on Metal3 at
the sides. After global and detailed placement the clock tree is built (see
below) and the placement legalised again. Kit fill (sg13g2_decap_8,
decap_4, fill_2, fill_1) then closes every gap in the rows, because the
NWell of neighbouring cells would otherwise leave notches below NW.b at the
gaps. check_placement must be clean after placement, after the clock tree
and after the fill.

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
``build/block/6_final.txt`` and the router's log, and from the routed check
of ``signoff run signoff/tel.toml --only routed`` on the same day, on the
same layout.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - die
     - 158.88 x 166.32 um
   * - core
     - 132.00 x 136.08 um (17963 um2)
   * - cell area without fill, utilisation
     - 9859 um2, 0.549
   * - TEL_AND2, TEL_INV, SR2TEL_X1, TEL_DFFR
     - 159, 102, 12, 4
   * - sg13g2_dllrq_1, sg13g2_tiehi
     - 12, 1
   * - clock buffers, dummy loads
     - 30, 24
   * - sg13g2_decap_8, decap_4, fill_2, fill_1
     - 478, 158, 141, 206
   * - routed wire, per net with wire ends (router's total)
     - 15273 um (14972 um)
   * - vias
     - 3598
   * - router violations by iteration
     - 258, 23, 15, 0
   * - place and route, merge, clock report
     - 126 s, 0 s, 2 s
   * - signoff routed check
     - every row cell used, LVS 5865 devices match, no DRC violation, 52 s

Most of the place-and-route time is the detailed router, 95 s for its four
iterations, and the clock tree takes 13 s. Four runs of the same script on
the same day took 116 to 141 s, as other jobs shared the machine. The
budget for place and route is 6 minutes.

The kit's KLayout deck (``run_drc.py``) was run as a probe on 2026-12-20.
With ``--density_only``, on the layout before the clock tree, it fails the
minimum-density rules AFil.g, M1.j to M5.j, TM1.c and TM2.c. With
``--antenna_only``, on the layout with the clock tree, it finds no
violation of Ant.a to Ant.i (14 s). The routed check judges neither
density nor antennas. The block carries no density fill yet. Fill on
Metal5 and TopMetal1 would take the room of the filter cells, which are not
drawn yet, so the fill is left open in the ``release1:block:density`` row of
the pending list.

Clock tree
----------

After placement, ``clock_tree_synthesis`` builds a tree of kit buffers from
the clk pin to the CLK pin of every TEL cell and the GATE_N pin of every
latch. For it the script reads the library's typical Liberty with the
kit's and sources the wire RC of the ORFS platform (``setRC.tcl``). The kit
has no clock buffers, so the tree is made of its ordinary buffers, with
sg13g2_buf_16 at the root and sg13g2_buf_4, buf_8 and buf_16 to choose from
below it. buf_1 and buf_2 are left out because they are too weak for the
clock and because every buffer type in the list lengthens CTS's
characterisation. In a probe on the placed block CTS chose the same
buffers from all five as from three and took 34 s against 10 to 14 s.
Sink clustering
and the repair of long clock nets are on, as in the ORFS flow.
detailed_placement then legalises the buffers in the CoreSite rows, before
the fill.

Three settings are particular to TEL cells. Every output of a TEL cell
follows CLK through a combinational arc, so a clock left to itself would
propagate through the whole core. The script therefore stops the clock at
every TEL output (``set_sense -type clock -stop_propagation``) and names the
clock net (``-clk_nets clk``). Left to find the clock itself, CTS crashed
with signal 11 in its clock-gater cloning. CTS counts the TEL CLK pins as
macro sinks and the latches as register sinks, and by default it gives the
two kinds a tree each. In the probe, with the settings above, that took 90
buffers and left 74 ps of skew at the TEL cells and the latches' GATE_N
0.05 to 0.12 ns ahead of the TEL CLK pins, by the placement estimate. With
``-no_insertion_delay`` CTS builds one tree of 30 buffers for all 289 sinks
with 6 ps of skew by the same estimate. CTS also adds dummy loads, buffers
and inverters with open outputs that even out the load of its leaf buffers.
They are kept, because without them the estimated skew was 11 ps.

Every path from the clk pin passes three buffers: the root sg13g2_buf_16,
one of four sg13g2_buf_16 and one of 25 sg13g2_buf_8, each of which drives
6 to 14 sinks and dummy loads. The figures below are from ``make block`` on
2026-12-20 (``build/block/clock.txt`` and ``build/block/clock_arrival.csv``)
with the parasitics of the routed block. Insertion delay is the arrival of
a clk edge at a pin less the time of the same edge at the clk pin, and
skew is the greatest less the least insertion delay over the TEL cells.
Slews are 20 to 80%.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sinks
     - 289
     - 289
   * - insertion delay at TEL CLK, rise
     - 0.243 to 0.255 ns
     - 0.373 to 0.385 ns
   * - insertion delay at TEL CLK, fall
     - 0.254 to 0.266 ns
     - 0.387 to 0.399 ns
   * - skew at TEL CLK, rise and fall
     - 12.0 ps, 12.0 ps
     - 11.9 ps, 11.8 ps
   * - slew at TEL CLK, rise
     - 46 to 53 ps
     - 68 to 77 ps
   * - slew at TEL CLK, fall
     - 39 to 47 ps
     - 61 to 69 ps
   * - insertion delay at latch GATE_N, rise
     - 0.248 to 0.254 ns
     - 0.378 to 0.384 ns
   * - OpenSTA setup and hold skew, latch to converter
     - 18.2 ps, -4.8 ps
     - 22.8 ps, -6.4 ps

The earliest TEL CLK pin is core/and_98 and the latest convert_k_1 at both
corners. OpenSTA's ``report_clock_skew`` covers only pins with timing
checks, which here are the pairs of a latch and its converter, so the skew
at the TEL cells is taken from each CLK pin's own arrival.

Parasitics
----------

After routing, ``extract_parasitics`` extracts every signal net with the
extraction rules of the ORFS platform (``rcx_patterns.rules``), and the
script writes them as ``build/block/6_final.spef`` (ns, pF and ohm;
coupling below 0.1 fF is grounded). The platform has this one set of rules,
with one model, and no worst-case RC rules, so the slow corner's timing uses
the same extraction. The slow figures above are slow cells on these wires.

Extraction rewrites the routed wires and leaves out the router's patches.
In a trial that wrote the DEF after extraction, the DEF held none of the
906 patch rectangles that it holds when written before, and the routed
check failed M2.d and M3.d at 592 places. The script therefore writes the
database, the DEF, the netlist and its summary before it extracts.

``build/block/6_final.v`` is the flat routed netlist from ``write_verilog``,
without the fill and decap cells (the LEF class CORE SPACER). It holds the
clock buffers and the dummy loads, whose outputs are left unconnected.
Instance names keep the hierarchy of the mapper's netlist in escaped form
(``\core/and_0``), and the SPEF names the same instance ``core/and_0``.

Clock report
------------

``block/clock_report.tcl`` runs in OpenROAD after place and route. It reads
``6_final.odb``, the SPEF and the library's and the kit's Liberty at
typ_1p20V_25C and slow_1p08V_125C with OpenSTA's ``define_corners``,
``read_liberty -corner`` and ``read_spef -corner``, and the SDC. With
propagated clocks and the clock stopped at the TEL outputs, as for CTS, it
takes the arrival of both clk edges at every TEL cell's CLK pin and at the
other sinks.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Variable
     - Default
     - Use
   * - ODB
     - build/block/6_final.odb
     - routed block
   * - SPEF
     - build/block/6_final.spef
     - its parasitics, for both corners
   * - VERILOG
     - build/block/6_final.v
     - routed netlist, whose TEL cells must be those of the database
   * - SDC
     - block/sbox.sdc
     - constraints
   * - LIB_DIR
     - lib
     - tel_typ_1p20V_25C.lib and tel_slow_1p08V_125C.lib, read with the
       kit's sg13g2_stdcell Liberty of the same corner
   * - OUT_DIR
     - build/block
     - clock_arrival.csv and clock.txt

``clock_arrival.csv`` has one row for each TEL cell and corner, after a
comment line.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - corner
     - typ_1p20V_25C or slow_1p08V_125C
   * - instance, cell
     - the TEL cell as the SPEF names it, and its cell
   * - rise_ns, fall_ns
     - insertion delay of the rising and the falling clk edge at CLK
   * - rise_slew_ns, fall_slew_ns
     - 20 to 80% slew of those edges at CLK, as OpenSTA gives it with the
       Liberty's thresholds

``clock.txt`` gives the clock's waveform and, for each corner, the sinks,
buffers and dummy loads by cell, the least and greatest insertion delay
at the TEL CLK pins with their instances and the skew, the same for the
other sinks, and OpenSTA's ``report_clock_skew`` for setup and hold.

The report stops the block stage with a message, and writes neither file,
when:

* an input file is missing, or OpenSTA cannot read the database, the SPEF,
  the SDC or a Liberty, or a Liberty holds no library,
* a net with a driver and a load has no parasitics at either corner,
* the TEL cells of the netlist and of the database differ, or the netlist
  has no module or no end,
* a TEL cell has no CLK pin, or a propagated clk edge does not reach its
  CLK pin at either corner, or reaches a sink inverted, ideal or by more
  than one path.

``tests/test_clock_report.py`` runs the report's helpers in tclsh (the
netlist reader, the path tags of OpenSTA, least and greatest in either
order) and runs the report on the placed and routed top of
``tests/cases/block_layout_latch.v``. It requires a row for each TEL cell
at both corners and a failure for a missing or truncated SPEF, a SPEF
without one clock net, a missing, truncated or empty Liberty, a netlist
with a renamed TEL cell or without its end, and the top of
``tests/cases/block_layout_unclocked.v``, whose rail_e_1 takes CLK from
an input pin.
