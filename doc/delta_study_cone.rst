Transistor-level runs of the block
==================================

The rail-timing pass is checked against ngspice on the routed block in two
ways. In CI, ``make delta-cone`` simulates the fan-in cone of the TEL_DFFR
input that the pass finds worst at slow_1p08V_125C and compares delta at that
input, and the arrival of both of its rails, with the pass. Outside CI,
``make delta-block`` simulates the whole block with its clock tree at both
corners for two vectors. Both are ``python3 -m tel.railtime.cone``.

Netlist
-------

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
--------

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
--------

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
with behavioural sources (each with other simulations on the machine), and over the cone's first 2 ns the 150 rail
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
-------------------------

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
faster, and KLU was no faster than the default solver.

The cone run stops at the earlier of the end of the last evaluation (the
earliest CLK fall in the cone) and the latest late rail that could still
agree with the pass (its late arrival plus 5%, and 50 ps). A late rail past
that point is reported as a failed measure.

Figures
-------

No ``railtime.json`` of a signoff run existed when this was written,
because the rail delay tables had not landed, so no comparison with the
pass has been made. The runs below used the routed block of ``make block``
on 2026-12-20 with its clock tree (``build/block/6_final.v``, its SPEF and
``clock_arrival.csv``), and hand-written pass figures for ``flop_s_2`` at
vector 1234 (e 18, k 19, D_N asserted) in place of the pass's. The
hand-written figures are not a result of the pass, so the differences that
the command printed mean nothing. They set the rail to measure, the vector,
and where the run stops (their late arrival of 3800 ps plus 5%).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure (slow_1p08V_125C)
     - Value
   * - cone of ``flop_s_2``
     - 140 cells, 2205 transistors, 280 nets
   * - clock
     - 6 ns, high for 4 ns (an SDC written for the run)
   * - simulated
     - 16.24 ns
   * - run time, one thread
     - 194 s, with two other simulations on the machine
   * - asserted rail (D_N) at ``flop_s_2``
     - 3064.5 ps
   * - late rail (D)
     - 3193.3 ps
   * - delta
     - 128.8 ps

With the clock of ``block/sbox.sdc`` as it stands (4 ns, high for 2 ns)
the same cone fails: neither rail at ``flop_s_2`` had risen 2389 ps after
the port's clk rise, where the earliest CLK fall in the cone ends the
evaluation. The rails arrive at about 3.1 ns on the 6 ns clock, so the
evaluation at slow needs more than the 2 ns high time.

The run time grows with the clock period, since three cycles are
simulated, and counts to the study's CI budget of 8 minutes.
