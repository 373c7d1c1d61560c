Rail-timing pass
================

The rail-timing pass propagates both rails of every TEL pair through the
routed S-box block for all 4096 input vectors at one corner. It gives the
time of every rail from the rising edge of ``clk`` at the block's port, and
from those times the delta left at each TEL_DFFR input, the loss of delta
along the block, the completion slack against the falling CLK edge and the
count of pairs whose rails rise in the wrong order. The pass is the post
script of the ``railtime`` bench, which first simulates the rail delay
tables on the extracted cells at the same corner.

Inputs
------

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
-----

Each rail is one lumped load: the SPEF total of its net plus the input
capacitance of every pin on it. The pin's ``rise_capacitance`` is taken
where the Liberty gives one, because every rail is timed on its rising
edge, and ``capacitance`` otherwise. Wire resistance is not modelled, so a
rail arrives at all its pins at the same time.

Logic values
------------

A vector is numbered e + 64 k, with bit i of e driving ``e[i]``. Each
SR2TEL_X1 is traced back through its kit latch to the port bit that feeds
it. Its Y is asserted where that bit is 1, and Y_N otherwise. A TEL_AND2
asserts Y where both A and B are asserted and Y_N where A_N or B_N is. A
TEL_INV asserts Y with A_N and Y_N with A. The pass fails if any pair has
both or neither rail asserted in any vector, or if the rail asserted at a
TEL_DFFR's D differs from bit i of S1(e xor k) for the flip-flop whose Q
drives ``s[i]``.

Rail times
----------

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
-------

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
-------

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
