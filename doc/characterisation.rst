Characterisation
================

The Liberty views of the TEL cells are made by the library's own
characteriser, ``python -m tel.characterise``. It simulates the netlist that
``signoff extract`` writes for each cell (``build/extracted/CELL.spice``,
flat, with the wiring capacitance that Magic extracts), which is the netlist
that signoff's arcs check simulates again. It writes one library a corner,
``build/lib/tel_typ_1p20V_25C.lib`` and ``build/lib/tel_slow_1p08V_125C.lib``,
in the units of the kit's sg13g2_stdcell libraries (ns, pF, pW, and pJ for
internal energy). ``make views`` copies them to ``lib/``.

The Verilog models then get their ``specify`` blocks from the typical
library through ``python -m tel.specify``. The build therefore runs in this
order: GDS and LEF (``python -m tel.views``), ``signoff extract``, the
characteriser, and the Verilog with its delays.

Corners
-------

The corners are those of the sign-off limits file. Each deck loads the same
sections of the kit's corner libraries as signoff's own decks.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 44

   * - Corner
     - MOS
     - VDD (V)
     - T (C)
     - Resistor, capacitor, HBT and diode sections
   * - typ_1p20V_25C
     - mos_tt
     - 1.20
     - 25
     - res_typ, cap_typ, hbt_typ, dio_tt
   * - slow_1p08V_125C
     - mos_ss
     - 1.08
     - 125
     - res_wcs, cap_wcs, hbt_typ, dio_ss

The cells hold no resistor or MIM device, and the extracted wiring is a set
of fixed capacitors, so res_wcs and cap_wcs change nothing in these cells
today. They are loaded so that a later cell with such devices is simulated
at its worst case without a change to the characteriser.

Tables and thresholds
---------------------

Every delay, transition and energy table is 5 by 5.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - input transition (ns)
     - 0.02, 0.05, 0.15, 0.4, 1.0
   * - output load (pF)
     - 0.001, 0.005, 0.015, 0.04, 0.1

The output inverters of TEL_INV and TEL_AND2 (0.80 um pMOS, 0.50 um nMOS)
are weaker than sg13g2_inv_1, so the loads stop at 0.1 pF. This is well
above the load of the largest fanout in the S-box block, which is 6 inputs
of 1.1 to 1.6 fF each with their wiring. Into 0.1 pF the output rises in 0.90 ns at the slow corner,
which lies inside the transition index, so a cell's output transition is
always a valid input transition of the next cell.

Delays are taken from 50% of the input swing to 50% of the output swing.
Transitions are taken between 20% and 80% of the swing and are written
unscaled (``slew_derate_from_library : 1``), as in the kit's libraries. Each
input is driven by a straight ramp from 0 to VDD whose 20% to 80% time is the
table's transition, so the whole ramp takes the transition divided by 0.6.
This is also the default driver of signoff's arcs check. The header of each
library states these thresholds and the driver.

Method
------

One deck is written for each cell, corner and arc. The deck instantiates the
extracted cell once, with an ideal supply, a PWL source on every input and a
capacitor of the table's load on every output. Its control section holds
one run a table point: it sets the sources and loads with ``alter``, runs
``tran`` with a largest step of 50 ps (``reltol=1e-4``), writes the
waveforms with ``wrdata`` and destroys the run before the next. Each deck
runs in a folder of its own under ``build/char/runs/CELL/CORNER/``, which
keeps the deck, its log and the waveforms. A pool of workers (two by
default, one ngspice thread each) takes the decks in turn. The figures are
measured in Python from the waveforms. A waveform that never crosses a
threshold inside its window, a missing or unreadable waveform file, or any
ngspice error stops the run with a message that names the deck.

Each arc of a TEL cell is timed as signoff simulates it again, with the
side inputs settled before the timed edge:

* A CLK arc starts with the side inputs at their values and CLK low. CLK
  rises at the table's transition, and the output rises (evaluation). After
  the ramp and 4 ns more, CLK falls and the output falls (discharge). Both
  edges of CLK are timed.
* A data arc starts with the side inputs at their values and CLK low. CLK
  rises, and the data input rises after the ramp and 4 ns more, so the
  output rises with CLK already high. Only the rising edge is timed, because
  a data input may not fall while CLK is high. A data input that falls while
  CLK is low moves no output.

Every combination of the other inputs that lets the output switch is a side
state of the arc, including the combinations in which both rails of a pair
are high, which the settled function allows. Signoff compares a table with
the slowest side state, so a selection deck first times every side state of
every arc at the middle of the table (0.15 ns, 0.015 pF). The state with the
greatest delay on the arc's first edge is kept. A state that is slower on
the other edge by more than 1% is kept as well, and each table point then
takes the slower of the two. On TEL_AND2 this keeps a second state for the
fall of Y_N: with both A_N and B_N high the discharge is about 4% slower than
with one of them.

Internal energy is the energy drawn from VDD over the window of the edge
(from its start until the next edge), less the leakage at the end of the
window times its length, and less C V\ :sup:`2` for every output that rises
in the window. It is written as ``rise_power`` and ``fall_power`` under the
output pin, with the timed input as ``related_pin``.

Pin capacitance is the charge that an input's source delivers over one edge,
divided by VDD, at 0.05 ns and 0.005 pF. A data input rises while CLK is high
and falls while CLK is low, and CLK rises and falls with every data input
low. The library gives ``rise_capacitance``, ``fall_capacitance`` and their
mean as ``capacitance``.

Leakage is taken in every input state. Each state is reached as the cell
would reach it: the data inputs are set while CLK is low, and CLK then
rises where the state has it high. The power of all sources, the inputs
included, is averaged over the last 0.3 ns of a 3 ns hold.
``cell_leakage_power`` is the mean over the states.

Verilog delays
--------------

``python -m tel.specify`` reads the typical library and writes each cell's
Verilog model with one path delay for every Liberty arc. The delay is the
table entry at 0.05 ns and 0.005 pF, rounded to 1 ps. A CLK arc gives the
rise and the fall delay, a data arc its rise delay alone. The rounding keeps
the models identical between builds while the library figures move by a
fraction of a picosecond.

What is not characterised
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Item
     - Reason and where it is covered
   * - data input falling
     - not allowed while CLK is high, and no output moves while CLK is low
   * - both asserted inputs arriving together
     - 11% to 39% slower on the TEL_AND2 true rail at typ in a review
       simulation, but signoff times
       arcs with settled side inputs, so the penalty belongs to the delta
       bench and the delta budget
   * - rail order and delta
     - the order bench
   * - charge per cycle for each data value
     - the charge bench, since the internal energies above are per edge
   * - energy of an input edge that moves no output
     - not written, so a power estimate from the library misses the clock
       load of a cell whose inputs stay low (the charge bench measures whole
       cycles)
   * - setup, hold and constraint tables
     - no sequential cell is characterised yet
   * - fast corner
     - not part of release 1

Figures
-------

The figures below come from ``python -m tel.characterise`` on 2026-12-20
(2 workers), read from the tables at 0.05 ns and 0.005 pF, which are table
points. For TEL_INV the data arc is A_N to Y, and A to Y_N is equal to it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Arc (ps)
     - TEL_INV typ
     - TEL_INV slow
     - TEL_AND2 typ
     - TEL_AND2 slow
   * - CLK to Y, rise
     - 117.7
     - 181.6
     - 126.3
     - 195.6
   * - CLK to Y, fall
     - 88.3
     - 131.0
     - 99.5
     - 148.2
   * - A_N to Y, rise
     - 113.0
     - 172.4
     -
     -
   * - A to Y, rise
     -
     -
     - 115.7
     - 176.9
   * - B to Y, rise
     -
     -
     - 121.4
     - 186.6
   * - CLK to Y_N, rise
     - 117.7
     - 181.6
     - 122.0
     - 189.1

The kit's typical library, read at the same transition and load, gives the
figures below for its own cells. Each is a bilinear interpolation between
the four surrounding table points (0.0186 and 0.0966 ns, 0.001 and
0.0234 pF) with ``tel.specify.kit_delays``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kit arc (ps)
     - rise
     - fall
   * - sg13g2_inv_1, A to Y
     - 41.5
     - 39.0
   * - sg13g2_and2_1, A to X
     - 91.6
     - 80.0
   * - sg13g2_and2_1, B to X
     - 95.7
     - 86.1

Three runs of the characteriser on 2026-12-20, on a machine shared with
other jobs, took 65 s to 79 s in all on two workers. Two of them were
compared and wrote identical libraries. The last took 38.8 s
of ngspice for TEL_INV and 88.6 s for TEL_AND2, both corners together, and
69.4 s in all.

Against these libraries the liberty, arcs and logic checks of signoff pass
for both cells at both corners. The largest difference of an arcs item from
signoff's own simulation of the slowest side state was 0.64%, on the fall
transition of TEL_INV's CLK to Y at typ.
