Design review findings
======================

The *Design review of the architecture* worked concrete cases through the
*emery-trace architecture* before any cell was drawn, and raised twelve
findings, R1 to R12. The plan was changed for each of them. The review
simulated stand-in domino stages rather than library cells, so its numbers
give the size of each problem and are not figures of the library.

Every finding must be covered by a test or run. The routed S-box block on
TEL_INV and TEL_AND2 now covers R3, and its mapper covers the balancing half
of R1, whose rail-timing half the delta study now runs. The Liberty views of the cells, with the order bench, cover R4 and
R9, SR2TEL_X1 with its faults covers R11, and TEL_DFFR with its Liberty,
order bench and block outputs covers R10. The study, the
release 2 converters and the die are not built yet, so the other findings
have no covering test yet. The
table names the test or run for each one, and the pending row that stands
for it until that test exists. The rows are under the ``review:`` entry of
the sign-off pending list, which CI prints.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Planned test or run
     - Pending row
   * - R1. Skew between input pairs reverses the rail order
     - blocker
     - Mapped straight onto AND and OR, the S-box is 11 levels deep with
       some gate inputs 7 levels apart, and because Y of a TEL_AND2 follows
       the later asserted input and Y_N the earlier late input, the spread
       eats delta. At a delta of 300 ps, 9792 of 16384 output bits over all
       4096 input vectors came out in the wrong order.
     - The dual-rail mapper balances depth with TEL_INV buffers and splits
       fanout. Delta is set at the slow corner from a rail-timing pass with
       the characterised delays. SR2TEL_X1 holds D for delta.
     - Balancing is covered by the mapper, which refuses a cell whose input
       pairs come from different levels, and by its tests in
       ``tests/test_block.py``. The rail-timing pass (``tel.railtime``, the
       ``railtime`` bench, ``tests/test_railtime.py``) judges the order at
       every TEL_DFFR over all 4096 vectors in the row
       ``block_wrong_orders``. It finds that balancing depth is not enough:
       pairs of equal depth reach a gate hundreds of picoseconds apart, and
       the row fails at today's delta (see the delta study). The block_order
       bench on the extracted routed block is still to come.
     - ``review:R1``, ``tel:spec:block_wrong_orders``
   * - R2. filler_placement can't place TEL_DECAP_MIM
     - major
     - OpenROAD stops with DPL-0002 on the double-height filter cell, and
       with kit fill in the list it places only sg13g2_fill_1. The filtered
       block would silently equal the unfiltered one.
     - Filter cells are instances of the block netlist and are placed with
       the logic. The build records the C_F it placed and fails below the
       filter study's value.
     - Block build test that counts the filter cells and their capacitance.
     - ``review:R2``
   * - R3. The mapped block has no TEL_INV
     - major
     - OR becomes TEL_AND2 on swapped rails and NOT becomes a swap, so no
       TEL_INV is instantiated. The routed check of signoff needs every row
       cell in the block.
     - The balancing buffers are TEL_INV. The block build fails if a row
       cell has no instance.
     - Covered by the routed check of signoff on the block of TEL_INV and
       TEL_AND2, and by the block build (``python -m tel.block``), which
       fails when a row cell has no instance (tested in
       ``tests/test_block.py``).
     - none
   * - R4. Characterising in TEL order misses the arcs check
     - major
     - With A and B rising together the TEL_AND2 true rail is 11% to 39%
       slower at typ than with B settled high. Signoff re-simulates with B
       settled and allows 5% or 2 ps.
     - Arcs are characterised with the side inputs settled at their
       non-controlling values. The delta bench measures the
       simultaneous-arrival penalty and the delta budget carries it.
     - Covered by the arcs check of signoff, which passes for TEL_INV and
       TEL_AND2 at both corners on Liberty characterised with the side
       inputs settled, and by the shrink rows of the order bench
       (``order_shrink_tel_and2``), which measure the loss of delta with
       both asserted inputs together. The delta budget that carries the loss
       along the block's paths comes with the delta study
       (``review:delta_accumulated_loss``).
     - none
   * - R5. The filtered and unfiltered blocks would route differently
     - major
     - The via stacks of TEL_DECAP_MIM are obstructions on Metal2 to Metal4
       and kit fill has none. Two separate routings wire Y and Y_N
       differently, and the energy ratio then mixes a routing change with
       the filter.
     - The filtered block is routed once. The unfiltered block replaces each
       filter cell by kit fill of equal width in both rows and keeps the
       routing.
     - Check that the two builds have equal signal wiring.
     - ``review:R5``
   * - R6. The filter is sized on the wrong quantity and the block can't hold
       it
     - blocker
     - Below a few picofarads the energy ratio is above 1, so a filter sized
       on a cutoff at 1/(2 delta) (1.9 pF) makes the residue worse. A
       block-sized model reached 0.5 only near 25 to 60 pF, while the free
       sites at 50% utilisation hold 4.4 to 9.3 pF.
     - C_F is sized on the ratio curve over a sweep that spans 0.5. The block
       core is set from C_F at 1.35 fF/um2 over 84% of a filter cell. The
       whole curve is reported.
     - Sweep and report of the filter study, and the spec row
       filter_energy_ratio (max 0.5).
     - ``review:R6``
   * - R7. The supply model moves the timing between builds
     - major
     - Behind a 50 ohm source a block-sized load sags 148 mV at typ and
       slows the 11-level path by 25%. The filtered outputs arrive about
       0.1 ns earlier, so a window taken from the unfiltered run is
       misplaced.
     - Each run takes its window from its own rails. The default supply
       model (pad and package R and L with a measuring resistor) keeps the
       sag under 2% of VDD. The 50 ohm run is kept for comparison.
     - Window tests with shifted rails, and the study report.
     - ``review:R7``
   * - R8. The study does not fit in CI at a 1 ps step
     - blocker
     - One run of 2,800 transistors over 8 ns took 528 s and 856 MB at a
       1 ps step. Both classes, 32 traces, both builds and both corners at
       that step would take 47 core-hours.
     - Traces are written every 10 ps. CI runs a fixed set of about 24 runs,
       and the sweeps run outside CI, which the report states.
     - Stage times printed by ``.ci/run``.
     - ``review:R8``
   * - R9. Characterisation and sign-off over-run their budget lines
     - major
     - About 104 delay arcs and 10 constraint tables at 5 by 5 come to some
       10,200 runs, 13.6 minutes on 2 cores at 10 ps against a 12-minute
       line. The DRC deck of the kit took 37.8 s on one small cell.
     - Constraint tables are 3 by 3, each deck carries many points, and
       every stage has its own budget line.
     - Covered by the stage times printed by ``.ci/run``, which has a
       characterise stage, and by the characteriser, which prints its time
       cell by cell and puts every point of a 5 by 5 table into one deck.
       The 3 by 3 constraint tables come with TEL_DFFR.
     - none
   * - R10. TEL_DFFR's arcs would be split on the wrong signal
     - major
     - At a CLK rise the order of Q and Q_N is set by the bit stored in the
       previous cycle while D and D_N are low. A ``when`` on D leaves that
       bit free, signoff takes the late rail as the slow side state, and an
       asserted-rail table would be off by delta.
     - The CLK arcs are split on the stored bit, the internal node IQ of a
       state table, not on D.
     - Covered by the arcs check of signoff on TEL_DFFR's when IQ and when
       !IQ arcs, the fall and first-rail benches, and the order bench.
     - none
   * - R11. The SR2TEL swap fault would be caught by lvs
     - major
     - The CDL is written apart from the layout, so a rail swap patched into
       the generator alone fails lvs first. The order row then never turns
       from pass to fail.
     - The patch swaps the rails in both the CDL and the generator. A
       generator-only swap is a second, lesser entry that fails lvs.
     - Covered by the faults check of signoff. ``sr2tel_swapped_rails``
       swaps the rails in the CDL and the generator, passes lvs and is
       caught by the order row ``order_wrong_sr2tel``.
       ``sr2tel_swapped_rails_layout`` swaps them in the generator alone and
       is caught by lvs.
     - none
   * - R12. The converter ring oscillator can't measure converter delay
     - major (release 3)
     - SR2TEL settles to CLK whatever D is, and TEL2SR changes only after an
       evaluation. With a free-running CLK an edge crosses the pair only at
       the next CLK rise, and the ring runs at f_CLK/2.
     - The CLK of the pair is made from the ring, and its precharge starts
       from DONE. The period is simulated at typ and slow before layout.
     - Ring oscillator bench of release 3.
     - ``review:R12``

Found sound
-----------

The review also checked the points below and found them sound. Four of
them are covered by the project at this stage, and one estimate is not met.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Point
     - Covered now by
   * - The NWell, pSD, tap and rail edges of the template match sg13g2_inv_1
       and its mirror about y = 3.78 um.
     - ``tests/test_template.py``, which compares the template values and
       the drawn frame with the kit cell and its mirror.
   * - 7.56 um is 18 Metal1 tracks.
     - ``tests/test_views.py``, which checks the cell height against the
       Metal1 track pitch, and the pin check of the generator, which needs
       every signal pin over two Metal1 tracks.
   * - A keeper with its only contact removed leaves a terminal floating,
       which lvs sees.
     - The ``[[fault]]`` entry ``keeper_contact_tel_inv`` in the sign-off
       configuration, which removes a keeper gate contact in TEL_INV and
       must fail the lvs check of signoff. The cells still to be drawn get
       their own entries.
   * - TelSite rows from ``-additional_sites`` start in R0, so double-height
       cells land only on row pairs with VSS at the bottom, and pdngen
       followpins put the right nets on mixed rows.
     - The routed S-box block (``block/place_route.tcl``), whose placement
       is checked by ``check_placement`` and whose GDS passes the DRC and
       LVS of the routed check of signoff.
   * - With the clock stopped high or low, every dynamic node is driven.
     - not covered yet
   * - A block run needs about 1.1 GB.
     - not covered yet
   * - TEL_INV fits in 5 to 6 sites and TEL_AND2 in about 6.
     - Not met. TEL_INV is 7 sites wide (3.36 um, 25.40 um2 in the sign-off
       figure TEL_INV.area_um2). The long keeper gate and the break in the
       nMOS diffusion cost the extra site. TEL_AND2 is 8 sites wide (3.84 um,
       29.03 um2 in TEL_AND2.area_um2), because the false rail needs room
       for the A_N and B_N pin strips beside its two footers. Both area
       budgets hold: 6 times sg13g2_inv_1 (32.64 um2) and 2.5 times
       sg13g2_and2_1 plus sg13g2_or2_1 (45.36 um2).

Cases read from the plan
------------------------

Five further cases come from reading the plan, without simulation. No
simulation was run for any of them. Each adds a rule to a part that is not
built yet, so the status of every case is "not built yet", and each has a
pending row under the ``review:`` entry.

.. list-table::
   :header-rows: 1
   :widths: 40 30 14 16

   * - Case
     - Part
     - Status
     - Pending row
   * - Delta shrinks at every level, not once
     - delta study: the rail-timing pass with simultaneous-arrival tables
       and routed loads, and the row ``delta_accumulated_loss``
     - covered; the row fails at today's delta
     - ``tel:spec:delta_accumulated_loss``, ``release1:delta_study``
   * - TEL_DFFR can capture only while CLK is high
     - TEL_DFFR characterisation and benches
     - covered
     - none
   * - The block_order row counts wrong orders only
     - TEL_DFFR's own separation row and the block's
       ``block_dffr_separation`` row from the rail-timing pass
     - covered; the block's row fails at today's delta
     - ``tel:spec:block_dffr_separation``
   * - TEL_DTRIM's CLKD output has no cell to drive
     - release 2 SR2TEL and TEL_DFFR, delta bench
     - not built yet
     - ``review:dtrim_clkd_input``
   * - TEL2SR's Y during CLK low is not defined
     - TEL2SR
     - not built yet
     - ``review:tel2sr_hold_low``

Delta shrinks at every level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With depth balancing, both inputs of a gate arrive together. The
simultaneous-arrival penalty (11% to 39% on the asserted rail) is then lost
at every level of an OR chain, not once, and five levels can take 110 to
390 ps of a 500 ps delta. The timing constraints of *Design and validation
through a frequency-based metric of a new countermeasure to protect nanometer
ICs from side-channel attacks*, section 3.5, likewise sum the loss over every
gate of the path.

The delta study must propagate both rails through the whole block with
simultaneous-arrival delays and wire loads. Delta is set from the largest
accumulated loss at any gate or TEL_DFFR input, plus skew and setup.

The rail-timing pass now does this at both corners, with tables that carry
the gap between a gate's two input pairs, and judges the loss in the row
``delta_accumulated_loss``. The loss it finds is larger than the case
foresaw, and comes less from the simultaneous-arrival penalty than from
pairs of equal depth that reach a gate far apart, so the row fails and
delta is not set yet (see the delta study).

Setup of TEL_DFFR against the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

TEL_DFFR can capture only while CLK is high, because every rail discharges
when CLK falls. Static timing that checks against the next rising edge would
report slack for data that arrives after CLK has fallen.

The setup of D and D_N must be defined against the falling edge of CLK, for
the asserted and for the late rail, and characterised. A bench captures at
the shortest permitted high phase.

This is now covered. The Liberty of TEL_DFFR gives D and D_N a setup and
hold against the falling edge of CLK (``setup_falling``, ``hold_falling``)
and CLK a minimum high pulse width, from the project's characteriser. The
capture bench (``dffr`` in the sign-off configuration) runs with the high
phase at that pulse width, puts the asserted rail at the Liberty's setup
before the CLK fall and checks that the bit is stored (rows
``dffr_setup_1`` and ``dffr_setup_0``), and 30% short of it checks that the
old bit is launched instead (``dffr_setup_1_short``, ``dffr_setup_0_short``).
The late rail has no setup of its own. Arriving after the asserted rail, it
is ignored by the arbiter, and it only has to complete before the CLK fall
so that its cell postcharges. The delta study's completion rows judge
that on the routed block, and the block's clock follows from them.

Separation of D and D_N in the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block_order row counts wrong orders only. A routed block with 5 ps left
between D and D_N at a flip-flop whose setup needs more would pass.

The block_order bench must gain a row for the least separation of D and D_N at
every TEL_DFFR of the extracted block. Its minimum is the setup of TEL_DFFR
plus an allowance for skew and mismatch.

TEL_DFFR now states the separation it needs: the row ``dffr_separation``
bounds the least separation that still stores the first rail at 5% of the
delta estimate, over both corners and 30 mismatch samples. The block's row
``block_dffr_separation`` from the rail-timing pass takes the least
separation at every TEL_DFFR over all vectors, less that bound, less skew,
with the mismatch allowance as its minimum. It fails at today's delta.

CLKD input for the delay trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CLKD output of TEL_DTRIM has no cell to drive. Delta is made inside
SR2TEL_X1 and TEL_DFFR, and feeding CLKD to their CLK delays both rails
together.

The release 2 variants of SR2TEL and TEL_DFFR must take a CLKD input that
launches the late rail. The delta bench runs them with TEL_DTRIM at every trim
setting.

TEL2SR output during CLK low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The value of Y on TEL2SR while CLK is low is not defined. If Y returned to
zero, a kit flip-flop sampling it at the next CLK rise would read 0 for every
value.

Y must hold the decoded bit through CLK low until the next evaluation
decides it, with a hold time after CLK rises. A bench with a kit flip-flop
samples Y.

Review of the next three issues
-------------------------------

Before TEL_AND2, the Liberty views and SR2TEL_X1 were started, the plan and
those three pieces of work were read once more, with small Icarus, signoff
and Yosys probes. Five more cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 26 30 30 14

   * - Case
     - Fix
     - Covered by
     - Pending row
   * - T1. The block's function test goes blind behind SR2TEL_X1, whose
       Verilog gives Y = Y_N = CLK and keeps its order in specify delays
     - The mapper writes the TEL core as a module of its own with pair
       ports. The zero-delay TEL-order test and the mapper fault stay on the
       core. The wrapper gets a test that reads the bit stored in each
       TEL_DFFR model.
     - The core half: ``test_core_computes_s1_in_tel_order`` on
       ``sbox_tel_core`` over all 4096 vectors, and the ``mapper_or_rails``
       fault, which must fail it. The top, with a latch and an SR2TEL_X1 on
       each input, has ``test_top_converts_in_tel_order_and_computes_s1``,
       compiled with ``-gspecify``. The top's TEL_DFFR on each output pair
       are read by ``test_top_flops_store_s1``, which compares the bit
       stored in each model with S1 over all 4096 vectors.
     - none
   * - T2. The lowered-spacing proof was not per cell
     - One fault entry for each drawn cell with ``fails = "drc:CELL"``, on a
       spacing that the cell uses at its minimum, and a pending row for each
       cell not drawn yet.
     - The faults ``rule_spacing_tel_inv``, ``rule_spacing_tel_and2`` and
       ``rule_spacing_sr2tel_x1``, all on M1.b, which each of the cells uses
       at its minimum. The rows ``release1:fault:rule_spacing:*`` stand for
       the cells still to come.
     - none
   * - T3. SR2TEL's setup of D was unchecked and its hold bench expected the
       wrong failure
     - Setup and hold are benched at their Liberty values and 30% short of
       each, a row each, expecting a wrong order for the short setup and a
       short margin for the short hold.
     - The setup and hold bench of SR2TEL_X1 (``sr2tel_setup_hold``), with
       a row for each case at both corners, at the Liberty's setup and hold
       interpolated at the bench's own transitions. Five of its eight rows
       pass. Three are listed misses: at the setup of D rising the margin is
       79.2% of delta at typ and 74.9% at slow against 80%, at the setup of
       D falling 79.8% at typ, and 30% short of that setup the order is kept
       with 75.6% of delta instead of failing, as the plan's review expected
       only for D rising.
     - ``tel:spec:sr2tel_setup_rise``, ``tel:spec:sr2tel_setup_fall``,
       ``tel:spec:sr2tel_setup_fall_short``
   * - T4. The budgets did not close
     - About 2 minutes of characterisation for the two central cells,
       printed cell by cell, and budget lines that add up to 55 minutes with
       a line for the small stages.
     - Covered by the characterise stage of ``.ci/run`` and the characteriser's
       own time, printed cell by cell. Both cells at both corners take about
       75 s on 2 workers.
     - none
   * - T5. The rails-swap patch could stop being caught
     - The patch swaps which output inverter drives each pin, in the device
       lines and the layout labels, and keeps every port list. A test
       asserts the patched CDL's port order.
     - Covered by ``tests/faults/sr2tel_swapped_rails.patch``, which keeps
       every port list, by ``test_swapped_rails_patch_keeps_the_port_order``
       in ``tests/test_sr2tel_x1.py``, and by the fault entry that the order
       row catches.
     - none

Review of the release 1 completion
----------------------------------

Before TEL_DFFR, the delta study, TEL_DECAP_MIM and the analysis were
started, the plan and those pieces of work were read once more with small
calculations and the kit's rule decks. Five more cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 26 30 30 14

   * - Case
     - Fix
     - Covered by
     - Pending row
   * - U1. The power grid shorts the filter cells
     - Filter cells are fixed in columns before global placement, stripes
       cross only logic columns, each filter cell joins its top plate to
       its own VDD rail, and a test of the routed DEF finds no grid shape
       or via inside a filter cell.
     - not built yet: TEL_DECAP_MIM is not drawn
     - ``release1:TEL_DECAP_MIM``
   * - U2. The high phase cannot hold twelve levels at the slow corner
     - Completion rows from the rail-timing pass, an SDC period and duty
       cycle that follow from them, and a minimum high pulse width of CLK
       in TEL_DFFR's Liberty at which its capture bench runs.
     - TEL_DFFR's half: the ``min_pulse_width`` of CLK in its Liberty (the
       shortest high phase at which the cell captures a rail that arrives
       with its own delay after the CLK rise and both of its own rails
       complete), and the capture bench, whose high phase is that width at
       each corner. The rows ``completion_late`` and ``completion_setup``
       of the rail-timing pass, which pass at both corners with the block's
       clock of 6 ns and a 4 ns high phase set from them. The capture bench
       runs at that period, and the pass is checked against a transistor-level
       run of the worst TEL_DFFR input's fan-in cone (``make delta-cone``).
     - none
   * - U3. The flip-flop's separation row had the wrong sense
     - The cell's row is a maximum from the delta budget, with a case just
       past it in the tests. The block's row is a margin with the mismatch
       allowance as its minimum.
     - The cell's half: ``dffr_separation`` and
       ``dffr_separation_mismatch``, each at most 5% of the delta estimate,
       and the tests in ``tests/test_dffr_bench.py`` that judge 5.01% as a
       failure against the bound read from the sign-off configuration, and
       pick the worse of unequal D-first and D_N-first figures in both
       orders. The block's half: ``block_dffr_separation``, the least D to
       D_N separation less the cell's stated separation (read from its row)
       less skew, with a minimum of the mismatch allowance, and its tests in
       ``tests/test_railtime.py``. The row fails at today's delta.
     - ``tel:spec:block_dffr_separation``
   * - U4. Return-to-zero runs have no window
     - A return-to-zero run takes the window of the TEL-order run with the
       same cell, loads, filter and corner, and says so; an unpaired trace
       with no late rail is refused.
     - not built yet: the analysis is not written
     - ``review:R7``
   * - U5. Filter plates and fill can break Metal5's maximum density
     - The fill keeps every layer between the deck's minimum and maximum
       with the plates counted, and the core is sized from the drawn MIM
       area.
     - not built yet: no filter cells and no fill
     - ``release1:block:density``
   * - U6. TEL_DFFR drew 14 fC more in a cycle that changed its bit
       (found by the order bench)
     - A dual-rail master and slave that clear both rails in every cycle
       and set one
     - ``order_charge_classes_tel_dffr``, and the capture bench at both
       corners
     - none
   * - U7. The least CLK high pulse missed captures repeating the stored bit
     - Searches start a 2 ns low phase after the old bit is stored; the
       pulse is searched for both bits
     - ``dffr_repeat_1``, ``dffr_repeat_0``, ``dffr_reset_control``
     - none
   * - U8. A 200 ps RESET_B pulse left a stored 1 at slow
     - The characteriser finds RESET_B's least low pulse; the Liberty and
       model carry it, and the capture bench applies it
     - ``dffr_reset_wrong``, ``dffr_reset_short``
     - none
