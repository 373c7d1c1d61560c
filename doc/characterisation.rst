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

One deck is written for each cell, corner and arc, or for each group of arcs
that share one simulation. The deck instantiates the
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

TEL_DFFR holds every input at its state from the operating point instead.
Its arbiter with both rails and CLK high and each rail of its slave while
CLK is low are loops with two stable states, and the operating point of such
a loop is often its balance point, where it drew over 10 nA at typ in the
first characterisation. Its master rails with CLK high, no decision and no
reset are driven by nothing. The nodes that a state leaves bistable or
undriven are therefore held while the operating point is found, and released
for the hold. The arbiter is held as after D rose first (ARB low, ARB_N
high), the master empty (MASTER and MASTER_N low), and the slave with 0
stored (SLAVE and SLAVE_N_B low, SLAVE_B and SLAVE_N high). A state reached
by edges is no substitute: after D_N rose with CLK low, a stacked node of
the arbiter was still charging through subthreshold current 3 ns later, and
the supply drew 28 nA against 0.5 nA at the operating point.

Verilog delays
--------------

``python -m tel.specify`` reads the typical library and writes each cell's
Verilog model with one path delay for every Liberty arc. The delay is the
table entry at 0.05 ns and 0.005 pF, rounded to 1 ps. A CLK arc gives the
rise and the fall delay, a data arc its rise delay alone. The rounding keeps
the models identical between builds while the library figures move by a
fraction of a picosecond. An arc with a ``when`` becomes a state-dependent
path delay (``if (D) (CLK => Y) = ...``), and each setup and hold pair of a
data input becomes a ``$setuphold`` against ``posedge CLK``, one for each edge
of the input, taken at the constraint table point nearest 0.05 ns on both
indexes. The checks
of TEL_DFFR against the CLK fall are written on the edge that each table
constrains: ``$setup(posedge D, negedge CLK, ...)``,
``$hold(negedge CLK, negedge D, ...)`` and the same for D_N,
``$recrem(posedge RESET_B, negedge CLK, ...)`` and
``$width(posedge CLK, ...)``. A ``$setuphold`` on ``posedge D`` would check
a rise of D after the CLK fall, which does not disturb the cell.

Single-rail to TEL converter
----------------------------

SR2TEL_X1 settles to Y = Y_N = CLK whatever D is, and D sets only which rail
rises first. The characteriser holds a short list of such inputs
(``CONDITIONS`` in ``tel/characterise/plan.py``, today D of SR2TEL_X1). The
CLK arcs of a cell on that list are split by the value of the input, and each
half carries it as ``when`` in its timing and internal power groups:

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Arc
     - when
     - Rise delay
   * - CLK to Y
     - ``D``
     - asserted rail
   * - CLK to Y
     - ``!D``
     - late rail
   * - CLK to Y_N
     - ``D``
     - late rail
   * - CLK to Y_N
     - ``!D``
     - asserted rail

Each arc has one side state, so no selection deck is run, and CLK to Y and
CLK to Y_N for the same value of D share one deck, because they are one
simulation. The fall of CLK (discharge) is timed in the same runs. Both
rails rise on every CLK edge, so the internal energy of each arc is the
energy of the whole cell over the window, less C V\ :sup:`2` for both loads.
Signoff's arcs check compares each output's energy with the whole cell's in
the same way. D has no combinational arc, because neither function names it.
With ``precharge = "!CLK"`` the logic check runs the cell with D free and
both outputs equal to CLK, and the liberty check asks for nothing more of D
than its capacitance.

The setup and hold of D are written under pin D as ``setup_rising`` and
``hold_rising`` groups against CLK, with ``rise_constraint`` for D rising and
``fall_constraint`` for D falling. Each table is 3 by 3, with the transition
of D as index_1 and that of CLK as index_2, both at 0.02, 0.15 and 1.0 ns.
Times are taken between the 50% crossings of D and CLK. Both outputs carry
5 fF.

A change of D passes when the right rail rises first and the late rail
follows it by at least 80% of the cell's delta for that value, measured with
D settled at the same CLK transition. The right rail is that of the new value
for setup and that of the old value for hold. Setup is the least time from D
to CLK that passes, and hold the least time from CLK to D that passes. Both
can be negative.

Each table point is found by bisection over a bracket whose ends are
simulated first:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Search
     - Failing end
     - Passing end
   * - setup
     - D crosses after the later rail, plus half its ramp and 0.15 ns
     - D settled 0.15 ns before the CLK ramp starts
   * - hold
     - D settled 0.15 ns before the CLK ramp starts
     - D crosses after the later rail, plus half its ramp and 0.15 ns

A failing end that passes, or a passing end that fails, stops the run with
the point named. Nine halving steps follow, each a deck of one run for every
search and point (36 runs), and the passing end of the last step is written.
The step is the bracket width over 512, from 1.6 ps at the fastest
transitions at typ to about 8 ps at 1.0 ns on both pins at slow. The search
assumes one edge inside the bracket. A partly fired rail that creeps towards
its threshold (see the sizing report of SR2TEL_X1) can make the margin
non-monotonic near the setup of D falling, and the bisection then stops at
one of the edges. With the 0.55 um delay stage, sweeps in 10 ps steps found
a single edge at the points checked (setup of D falling at 0.02 ns on both pins, typ and slow, and hold
of D rising at 1.0 ns on D and 0.02 ns on CLK, typ).

The search decks run with ``reltol=1e-3``, a tenth of the accuracy of the
delay tables, which moved the margins of one step by up to 2 ps and halved
their time. The nominal delta that they are judged against comes from runs
at the same accuracy.

Flip-flop
---------

TEL_DFFR takes the rail of (D, D_N) that rises first while CLK is high,
stores it at the CLK fall and launches it at the next CLK rise. Its settled
outputs equal CLK whatever it stores, and the order at a CLK rise is set by
the bit stored in the cycle before. The Liberty names that bit as the
internal node IQ of a state table, and each output is timed with 1 and with
0 stored, as one arc when IQ and one when !IQ, for the rise and the fall
alike. One deck serves both outputs for each stored bit. The fall bench of
TEL_DFFR compares both stored states with these tables (TEL_DFFR, Views
against the stored bit). The characteriser holds the cell's pins in a
short list (``REGISTERS`` in ``tel/characterise/plan.py``). Every run of a
delay table starts with RESET_B low, releases it and stores the bit by a
settled capture (CLK high for 1 ns with 50 ps edges, the bit's rail rising
0.15 ns after CLK), so the timed edges follow 0.25 ns after that cycle with
D, D_N low and RESET_B high. RESET_B has no arc, because no settled output
depends on it.

The checks are written against the CLK fall, which is the capture edge:

.. list-table::
   :header-rows: 1
   :widths: 16 26 22 36

   * - Pin
     - Timing type
     - Table
     - Figure
   * - D, D_N
     - ``setup_falling``
     - ``rise_constraint``
     - latest rise of the pin before the CLK fall that still stores its bit
   * - D, D_N
     - ``hold_falling``
     - ``fall_constraint``
     - earliest fall of the pin after the CLK fall that still stores its bit
   * - RESET_B
     - ``recovery_falling``
     - ``rise_constraint``
     - latest release before the CLK fall at which 1 from D is stored
   * - RESET_B
     - ``removal_falling``
     - ``rise_constraint``
     - earliest release after the CLK fall at which the reset still stores 0
   * - CLK
     - ``min_pulse_width``
     - ``rise_constraint``
     - shortest high phase, between the 50% crossings, that captures and
       completes
   * - RESET_B
     - ``min_pulse_width``
     - ``fall_constraint``
     - shortest low pulse, between the 50% crossings, that clears a stored
       1 in the low phase

The constraint tables are 3 by 3 on the same index as SR2TEL_X1's, and each
pulse width is a single row over the transition of its own pin.

Every search run but the repeating pulses and the reset checks stores the
other bit first (0 by RESET_B, 1 by a settled capture), so a capture that
leaves the old bit fails. The timed CLK rise comes 2 ns after the bit before
it is stored (50% to 50%, from the CLK fall of the settled capture or from
the release of RESET_B), the low phase of the block's clock (6 ns, 4 ns
high); a test holds the two equal. The master rail that the old bit set
floats high after the CLK fall until DELAY3 clears it, which takes longer
than 0.5 ns at slow, and a capture that found it still high would keep the
old bit. The figures therefore hold for a CLK low phase of at least 2 ns;
the Liberty gives no minimum low pulse. The reset checks hold RESET_B low
from the start of the run into the capture. In the capture the rail under test rises at its offset and the other
rail follows it by the cell's own nominal delta. Both rails fall 100 ps
after the CLK fall (50% to 50%), as the outputs of a TEL cell do in a
block, and a late rail that would rise only after that stays low. A pair that stayed
high longer would keep its side of the arbiter low past the CLK fall, and
the reset checks would come out optimistic. The hold runs keep the other
rail high until well after the CLK fall. A readout edge of 0.05 ns on CLK
then launches the stored bit. A capture passes when the launch raises the rail of
the expected bit first and the other one at least 80% of the cell's delta
later, as for SR2TEL_X1. Delta is taken from settled captures read out by
the same edge. The readout follows the capture fall by at least 0.9 ns, and
by at least 1.5 times the nominal late-rail delay plus 0.25 ns. The master
rail of TEL_DFFR floats from the CLK fall until DELAY3 clears it, and a
slave that took it only in part can still fall back then, so the capture
is judged once the slave holds the bit alone. The
expected bit is that of the rising rail, except for removal, where it is 0.
Each figure of the tables lies 2 ps past the passing end of its search, for
the searches' own accuracy.
In the hold runs the other rail is already high when the pin under test
falls, which is the case that can turn the arbiter. In the reset runs D
rises as early as in the hold runs and RESET_B is low from the start of the
run until its release.

The pulse width is searched four times, capturing 1 and capturing 0, each
once after a change of the stored bit and once repeating it, and the Liberty
takes the longest of the four at each CLK transition. The 0 before a change
to 1 is stored by RESET_B, and every other bit before a pulse by a settled
capture. A master rail of TEL_DFFR rises only once its own slave rail has
cleared in the high phase, so a capture that repeats the stored bit waits
for the delay stage where one that changes it does not. The rail of the
captured bit rises after the CLK rise by the cell's own asserted-rail delay
at 0.05 ns (its earliest arrival from a like cell) with a 0.05 ns edge. The
pulse passes when that bit is stored and both Q and Q_N have reached 90% of
VDD before the 50% crossing of the CLK fall.
The reset pulse is searched three times, with RESET_B falling 0.25, 0.5 and
1.0 ns after the CLK fall of a settled capture of 1, and the Liberty takes
the longest of the three at each RESET_B transition. The launch comes 2 ns
after that CLK fall, or 0.8 ns after RESET_B has risen where that is later,
and the pulse passes when it launches 0 with at least 80% of delta. RESET_BI
must stay low long enough for MP21 to raise SLAVE_B over the slave's keeper,
whose CLK_B footer is on through the low phase; a shorter pulse sets SLAVE_N
and leaves SLAVE high, and the launch then raises both rails together.
A pulse cannot be shorter than its own two edges, so a pulse whose edges
meet (with 1 ps at VDD, or at 0 V) and that passes is written at that
length, which is what the kit's libraries give for their slow clock edges.

The searches are bisections as for SR2TEL_X1, over these brackets (d, c and
r are the full ramps of the pin, of CLK and of RESET_B, and G is 0.15 ns):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Search
     - Failing end
     - Passing end
   * - setup
     - pin rises d/2 + c/2 + G after the CLK fall
     - pin rises d/2 + c/2 + G + 0.4 ns before it
   * - hold
     - pin falls d/2 + c/2 + G + 0.4 ns before the CLK fall
     - pin falls d/2 + c/2 + G after it
   * - recovery
     - release d/2 + c/2 + G + 0.4 ns after the CLK fall
     - release as far before it
   * - removal
     - release d/2 + c/2 + G + 0.4 ns before the CLK fall
     - release as far after it
   * - pulse width
     - c + 1 ps
     - c + late-rail delay + 0.4 ns
   * - reset pulse width
     - r + 1 ps
     - r + 0.8 ns

Only the point at 0.02 ns on both indexes is searched over the full bracket,
with its two ends and nine halving steps (11 runs). The other points follow
in waves by their distance from it, and each starts from a narrow bracket
around the figure that its finished neighbours predict. Three neighbours
predict by a plane through them, and two on the same row or column span from
the nearer one to the straight extension of the pair. Both give a bracket
20 ps wider on either side. A single neighbour gives its own figure with a
sixteenth of the full bracket on either side. The narrow bracket is halved
until it is no wider than the full bracket over 512, which is the resolution
of a full search, so a narrow search takes its two ends and four to seven
steps. Both ends of a narrow bracket are run and judged first. Where the
failing end passes or the passing end fails, the search goes back to the
full bracket and its ends and nine steps. A pulse width that passes at its
own edges (1.0 ns on CLK today) passes at the failing end of any narrow
bracket too, so it goes back and is floored there.

On 2026-12-20 the searches of TEL_DFFR ran 436 runs at typ and 461 at slow,
against 629 with a full bracket at every point, and simulated 29% fewer time
points. The points at 0.02 ns on both indexes came out unchanged, and the
others moved by at most 4.9 ps, inside the resolution of either search. All
four cells took 1017 s on two workers, of which TEL_DFFR was 1649 s of
ngspice, with other ngspice jobs running on the machine. The committed
libraries come from a run on five workers on 2026-12-22 (799 s, while
another characterisation ran on the machine), on the dual-rail TEL_DFFR,
whose searches wait for the delay stage after every capture and start 2 ns
after the bit before the capture is stored, so TEL_DFFR took 1817 s of
ngspice of the 2030 s in all. In ``.ci/run`` on clean clones the
characterise stage took 810 s (7dfead8), 1048 s (8589770) and 901 s (94a47e7)
on two workers for the same searches, with nothing else running, so the characterisation
line of 15 minutes on two workers is not met reliably; signoff/pending lists
it.

In the full sign-off run against these libraries (``signoff run
signoff/tel.toml``, 2026-12-22) the liberty, arcs and logic checks pass for
all four cells at both corners, TEL_DFFR's leakage states and its when IQ
and when !IQ arcs among them. The
arcs check does not simulate TEL_DFFR's setup, hold, recovery, removal and
pulse width, since the settled outputs equal CLK whatever is stored. The
capture bench applies the setups, the pulse width, the recovery and the
removal and the reset pulse instead (see the Order bench). Its rows hold at
both corners but one at slow: with CLK high for the minimum pulse width the
reset wins only from about 1.5 ps after the Liberty's removal, which is
searched with a longer high phase. signoff/pending lists it.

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
   * - setup and hold in signoff
     - signoff's arcs check does not simulate the setup and hold of
       SR2TEL_X1's D (its note: no allowed input sequence shows them), so
       they are left to the project's own setup and hold testbench of
       SR2TEL_X1, at their Liberty values and 30% short of each
   * - asserted-rail delay of TEL_DFFR
     - both rails carry the late-rail delay, and the asserted rail is the
       order bench's and the datasheet's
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

SR2TEL_X1 at the same table point, from its extracted netlist with the
0.45 um delay stage, is given below, read from the committed libraries
(``lib/``), which ``python -m tel.characterise`` wrote on 2026-12-20. Delta
is the late rail less the asserted one for the same value of D, and D = 1 is
shown (D = 0 differs by under 1 ps). Setup and hold are read at 0.02 ns on D
and on CLK.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - SR2TEL_X1 (ps)
     - typ
     - slow
   * - CLK to Y, rise, when D (asserted rail)
     - 119.7
     - 185.4
   * - CLK to Y_N, rise, when D (late rail)
     - 425.3
     - 700.9
   * - delta, D = 1
     - 305.6
     - 515.5
   * - CLK to Y, fall, when D
     - 100.0
     - 149.4
   * - setup, D rising / falling
     - -41.4 / -39.9
     - -67.1 / -69.1
   * - hold, D rising / falling
     - 257.1 / 230.1
     - 431.5 / 388.8

Hold is 0.84 of delta for D rising and 0.75 for D falling at both corners,
close to the 0.8 of the pass criterion, because a change of D after the
asserted rail has fired only fires the other rail early. Setup is negative at the fast
transitions and turns positive for a 1 ns edge on D with the faster CLK
edges. D loads its driver with 3.7 fF at typ and CLK with 8.6 fF. Delta on
the extracted cell is 22% (typ) and 25% (slow) above the schematic figures
of the sizing testbench at the same channel length (250 ps and 411 ps).
The setup and hold bench (see Order bench) applies these tables interpolated
at its own 0.03 ns transitions on D and CLK, and a test holds its values to
these libraries.

Against these libraries the liberty, arcs and logic checks of signoff pass
for both cells at both corners. The largest difference of an arcs item from
signoff's own simulation of the slowest side state was 0.64%, on the fall
transition of TEL_INV's CLK to Y at typ.

With SR2TEL_X1 the library took 132 s to 140 s on two workers (four runs
on 2026-12-20 with the 0.55 um stage, on a machine shared with other jobs),
of which SR2TEL_X1 is
160 s of ngspice for both corners: about 25 s for its delay tables and pins
and 55 s for its constraint searches at each corner. Runs on the same netlist
wrote identical libraries. In the full sign-off run (``signoff run
signoff/tel.toml``, 2026-12-20) against the committed libraries, the
liberty, arcs and logic checks pass for all three cells at both corners.
Signoff re-simulated every arc of SR2TEL_X1 apart for its value of D, and
its largest difference from the tables was 0.43%, on the rise transition of
CLK to Y_N when D at slow. It does not simulate the setup and hold of D,
and the liberty check passes with or without the ``$setuphold`` lines, which
it checks against the tables when they are present.
