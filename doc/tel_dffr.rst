TEL_DFFR
========

TEL_DFFR is the flip-flop of the library. While CLK is high it takes the
rail of the pair (D, D_N) that rises first, and when CLK falls it stores
that rail's value (1 for D, 0 for D_N). At the next CLK rise it launches the
stored bit as a TEL pair: the rail of the bit (Q for 1, Q_N for 0) rises
after the clock-to-rail delay, and the other rail follows after the cell's
own delay stage. Delta at the outputs is therefore made anew in every
flip-flop, whatever was left of it at D and D_N. RESET_B low for at least
its minimum pulse width stores 0 in either phase of CLK.

Both outputs are high at the end of every evaluation and low while CLK is
low, so their settled value is CLK whatever the stored bit is, as for
SR2TEL_X1. The bit lies only in the order of the two rises.

.. include:: pins/TEL_DFFR.rst

Circuit
-------

The cell has five stages: an arbiter that keeps the first rail, a
dual-rail master that the arbiter sets while CLK is high, a dual-rail slave
that takes the master while CLK is low, the launch stage of SR2TEL_X1 with
the slave's rails as its data inputs, and the delay stage of SR2TEL_X1.
Two inverters make RESET and RESET_BI from RESET_B, and one makes CLK_B.

Both master rails and both slave rails are cleared in every cycle, and the
decision of the arbiter sets one rail of each, so the charge that the cell
draws in a cycle depends little on whether the stored bit changes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - Function
   * - arbiter
     - ARB = NAND(D, ARB_N, CLK), ARB_N = NAND(D_N, ARB, CLK). The first
       rail to rise pulls its side low and holds the other side high, so the
       second rail is ignored. CLK low forces both sides high.
   * - master
     - MASTER rises through three pMOS in series while RESET, SLAVE and
       ARB are all low. It falls while ARB is high and either DELAY3 or
       MASTER_N is high, and while RESET is high. MASTER_N rises through its
       own three pMOS while SLAVE_N and ARB_N are low, and falls while ARB_N
       and RESET_BI are high and either DELAY3 or MASTER is high. RESET_BI low raises it. Between
       these a rail keeps its level on its own capacitance.
   * - slave
     - SLAVE_B falls through a CLK_B nMOS over an nMOS on MASTER while CLK
       is low and is then kept low by a keeper on SLAVE, which has a CLK_B
       footer of its own. It rises
       while CLK is high and DELAY3 is low, and a weak pMOS on SLAVE keeps
       it high. RESET_BI low raises it. SLAVE = NOT(SLAVE_B). SLAVE_N_B and
       SLAVE_N are the same stage on MASTER_N, without the reset.
   * - launch
     - DYN and Q evaluate on CLK & (SLAVE | CLKD), DYN_N and Q_N on
       CLK & (SLAVE_N | CLKD)
   * - delay stage
     - DELAY1 to DELAY3 and CLKD, four inverters from CLK, so DELAY3 is CLK
       inverted and delayed by three stages

While CLK is low both sides of the arbiter are high and DELAY3 is high,
so both master rails are held low, and the slave keeps the bit of the last
capture. When CLK rises, the launch stage reads the slave (see below), and
a capture of 1 then takes four steps. First, D rises and pulls ARB low.
Second, ARB low raises MASTER as soon as SLAVE is low, and MASTER holds the
clearing path of MASTER_N on. Third, when CLK falls, the arbiter returns
high and closes the set path, and MASTER stays high on its own capacitance.
CLK_B rises at the same time and opens the slave's inputs, so MASTER pulls
SLAVE_B low, SLAVE rises and its keeper holds it. MASTER's nMOS is the
lower one of the slave's input stack, at VSS. With it on top, the node
under it would fall as CLK_B rises and pull the floating MASTER down
through the gate capacitance, at slow by enough to lose a reset pulsed in
the low phase. Fourth, DELAY3 rises
three stages after the CLK fall and clears MASTER, and the slave holds the
bit through the rest of the low phase. A capture of 0 takes the same steps
on ARB_N, MASTER_N and SLAVE_N. The master thus offers the bit to the slave
only from the CLK fall until DELAY3 rises, and nothing but the reset clears
the slave in the low phase.

A rail that reaches D only after the first rail has pulled its side of the
arbiter low, or after CLK has fallen, changes nothing. The CLK input of the
arbiter also makes the hold of D and D_N against the CLK fall short: the
discharge of the input pair may come in either order once CLK is low. When
no rail of (D, D_N) rises in a high phase, both master rails stay low, the
slave takes neither rail, and at the next CLK rise both launch rails wait
for CLKD and rise together.

The launch stage is that of SR2TEL_X1. Each launch rail is a footed domino
stage with its dynamic node, a pMOS precharge on CLK, a keeper pMOS gated
by the rail's output and an output inverter. The data branches take SLAVE
and SLAVE_N, which are inverter outputs. At the CLK rise the rail of the
stored bit discharges through its data branch, and the other rail waits for
CLKD. When DELAY3 falls, the slave's clearing pMOS pairs raise SLAVE_B and
SLAVE_N_B, so SLAVE and SLAVE_N fall, while CLKD rises one inverter later
and discharges the late rail and holds the asserted one low through the
late branches. A rail of (D, D_N) that arrives before the slave has
cleared finds its master rail's set path closed where the same bit is
stored, and the master rail rises only once its own slave rail has fallen.
A capture that repeats the stored bit therefore needs a longer high phase
than one that changes it (Characterisation, Flip-flop).

RESET_B low raises RESET and lowers RESET_BI. RESET pulls MASTER low and
cuts MASTER's set path, and RESET_BI raises MASTER_N and cuts MASTER_N's
clearing path, so no pull-up fights a pull-down. RESET_BI also raises
SLAVE_B over the slave's keeper, so SLAVE falls. While CLK is low, MASTER_N
sets SLAVE_N through the slave's input, so 0 is stored in that low phase.
The keeper's CLK_B footer is on through the low phase, so RESET_BI must
stay low long enough for MP21 to overcome it: a shorter pulse sets SLAVE_N
and leaves SLAVE high, and both data branches of the launch stage then
conduct at the next CLK rise. The Liberty gives RESET_B a minimum low pulse
for this, and the model a ``$width``.
The reset thus passes five stages (the two reset inverters, MP14, the
slave's input and its inverter) before SLAVE_N is set, and it must fall that
long before a CLK rise for the launch to be 0. While CLK is high the slave
is empty after the launch, and it takes the 0 from MASTER_N at the CLK fall.
When RESET_B rises in the low phase, DELAY3 clears MASTER_N and the slave
keeps the 0. When it rises in a high phase with no decision, MASTER_N keeps
its high level on its own capacitance until the CLK fall, and 0 is stored.
When it rises in a high phase while ARB is low, MASTER rises and clears
MASTER_N, and 1 is stored at the CLK fall if RESET_B rises early enough
before it (the recovery).

Each master rail carries its twin's devices, with their gates tied so that
they are held on or off. MASTER has the off pMOS MP10 beside MASTER_N's
reset pMOS MP14 and the on nMOS MN7 in the place of MASTER_N's RESET_BI
nMOS MN12. MASTER_N has the on pMOS MP11 in the place of MASTER's RESET pMOS
MP7 and the off nMOS MN15 beside MASTER's reset nMOS MN10. SLAVE_N_B has
the off pMOS MP26 beside SLAVE_B's reset pMOS MP21. Both rails of each stage
thus have the same stacks and the same load, so the set rail draws the same
charge whichever it is.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Devices
     - Role
     - W / L (um)
     - Reason
   * - MN1, MN3
     - arbiter inputs on D, D_N
     - 0.55 / 0.13
     - the arbiter's decision sets the setup against the CLK fall, so its
       three-device pull-down stacks are as wide as the nMOS row allows
   * - MN2, MN4, MN5
     - arbiter cross inputs, shared CLK footer
     - 0.55 / 0.13
     - as MN1; one footer serves both sides, since only one side conducts
       once the decision is made
   * - MP1 to MP6
     - arbiter pull-ups
     - 0.30 / 0.13
     - they only hold a side high, and the inputs D and D_N see 0.85 um of
       gate each
   * - MP7 to MP9, MP11 to MP13
     - master set paths on RESET (on for MASTER_N), SLAVE or SLAVE_N, and
       ARB or ARB_N
     - 0.80 / 0.13
     - three pMOS in series raise the master rail in the second step of a
       capture, which is part of the setup against the CLK fall
   * - MN6, MN7, MN9, MN11, MN12, MN14
     - master clearing paths on ARB or ARB_N, on RESET_BI (on for
       MASTER), and on the other master rail
     - 0.30 / 0.13
     - a clearing path conducts only while its arbiter side is high, when
       the set path of the same rail is off, so it meets no pull-up. MN14
       clears MASTER_N where a reset has left it high and the recovery sets
       MASTER, and MN9 is its twin
   * - MN8, MN13
     - master clearing on DELAY3
     - 0.15 / 0.13
     - clears the master in the low phase, where nothing is timed, and
       keeps the load on DELAY3 small
   * - MN10, MP14, MN15, MP10
     - master reset, and its twins held off
     - MN10, MN15 0.30 / 0.13, MP14, MP10 0.50 / 0.13
     - hold the master rails while the opposite paths are cut
   * - MN16, MP15
     - reset inverter, RESET
     - 0.30 / 0.13, 0.50 / 0.13
     - drives MP7's 0.80 um gate, MN10 and the second inverter
   * - MN17, MP16
     - reset inverter, RESET_BI
     - 0.30 / 0.13, 0.50 / 0.13
     - drives MN12, MP14 and MP21
   * - MN18, MP17
     - clock inverter
     - 0.30 / 0.13, 0.50 / 0.13
     - drives the slave's two input nMOS, two keeper footers and two
       clearing pMOS
   * - MN19, MN20, MN24, MN25
     - slave input, CLK_B (MN19, MN24) over MASTER or MASTER_N (MN20,
       MN25)
     - 0.30 / 0.13
     - pull the slave node down against its weak pMOS in the short time
       before DELAY3 clears the master
   * - MN21, MN22, MN26, MN27
     - slave keeper on SLAVE or SLAVE_N, CLK_B footer
     - 0.15 / 0.13
     - hold the slave node low through the low phase, and give way to the
       reset pMOS MP21
   * - MP18, MP19, MP23, MP24
     - slave clearing on CLK_B and DELAY3
     - 0.30 / 0.13
     - raise the slave node in the high phase, where the keeper's footer
       is off, so nothing fights them
   * - MP20, MP25
     - weak pMOS on SLAVE or SLAVE_N
     - 0.15 / 0.26
     - keep an empty slave rail high through the low phase, and give way to
       the slave's input
   * - MP21, MP26
     - slave reset on RESET_BI, and its twin held off
     - 0.50 / 0.13
     - raises SLAVE_B over the keeper
   * - MN23, MP22, MN28, MP27
     - slave output inverters, SLAVE and SLAVE_N
     - 0.30 / 0.13, 0.50 / 0.13
     - drive a data branch of the launch stage, a master set pMOS, the
       keeper and the weak pMOS
   * - MN29 to MN38, MP28 to MP33
     - launch stage
     - as SR2TEL_X1
     - the two cells launch alike; see SR2TEL_X1
   * - MN39, MP34, MN40, MP35
     - delay stage, first two inverters
     - 0.15 / 0.32, MP35 0.30 / 0.32
     - as SR2TEL_X1, with channels of 0.32 um against its 0.45 um, since
       DELAY3 also drives the clearing devices of the master and the slave
   * - MN41, MP36, MN42, MP37
     - delay stage, buffers
     - as SR2TEL_X1
     - give CLKD a sharp edge into both CLKD branches

The cell has 79 devices, 42 nMOS and 37 pMOS.

Layout
------

The cell is 36 sites wide, 17.28 by 7.56 um (130.64 um2 in the sign-off
figure TEL_DFFR.area_um2), 2.48 times sg13g2_dfrbp_1 (52.62 um2) against a
budget of 2.5 times. Every stage has its true rail in the lower row and its
false rail in the upper row, mirrored about y = 3.78 um. From left to right
the cell holds the arbiter, the RESET and RESET_BI inverters in the lower
row with the CLK_B inverter at the left of the upper row, the master, the
lines that change rows between master and slave, the slave, and the delay
and launch stage of SR2TEL_X1. The last is drawn by the same functions
(``tel/cells/launch.py``), but the first two delay inverters take their
channel length from the cell, 0.32 um here against 0.45 um in SR2TEL_X1.
The upper half of the arbiter is the lower half turned by 180 degrees about
a point on y = 3.78 um, with D on the lower side and D_N on the upper.

Signals change rows only on GatPoly, through gaps in the well tap, since no
cell Metal2 comes near a rail (see the Cell template, Pins and tracks). The
lines that cross are the arbiter's cross and clock lines, ARB_FOOT at the
left edge of the cell, the slave's CLK_B and DELAY3 lines, and between
master and slave the master's DELAY3 line, RESET_BI and the two lines that
take each master rail to the cross gate of the other (MN9, MN14). RESET_BI
runs between DELAY3 and those two, so no master rail runs beside DELAY3.
ARB, MASTER and SLAVE reach the gates they drive in the nMOS row on the
GatPoly bus below it, as do their twins in the upper row.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Metal2
     - Route
   * - ARB_FOOT
     - from each footer half to its line at the left edge of the cell
   * - CLK
     - lower row, from the arbiter's clock pad to the CLK pin and on to a
       pad on the launch stage's CLK line
   * - RESET_BI, CLK_B
     - on one track, RESET_BI from its inverter to its line in the lower row
       and CLK_B from the clock inverter towards the slave's clear line in
       the upper row; CLK_B's last stretch on Metal1 to its pad has a twin
       in the lower row
   * - DELAY3
     - from the delay stage over the upper slave to the slave's and the
       master's DELAY3 lines, with a twin over the lower slave
   * - SLAVE, SLAVE_N
     - from the slave's output to the master's pMOS gate, over a VSS shield
       that keeps the CLK Metal2 of the lower row off SLAVE
   * - SLAVE_B, SLAVE_N_B
     - between the two drains of the slave's pMOS row

The LEF carries Metal2 and Via1 that belong to no pin as OBS. The Metal2
of CLK and the VSS shields are part of those pins' ports.

The two rails must draw the same charge whichever bit they store, so each
twin net couples to the same nets in both rows. Where one row needs a wire
that the other does not, the other row carries its twin on the same
tracks, as listed above, and the lower row has the upper row's CLKD pad
and wire on the late line and the upper row the lower row's pad on the
launch stage's CLK line. The CLK feed of the launch stage stays below the
level of the dynamic nodes, and the drains of the second delay inverter
join over its gate, away from SLAVE_N. The tied-off twin gates sit where
their live twins sit: the slave's reset pMOS takes RESET_BI in the lower
row and VDD in the upper one on a pad on the rail side, and the master's
twin gate takes VDD in the lower row and RESET_BI in the upper one on the
top wiring level. In the order bench the four (launched, captured) classes
then draw 96.33 to 96.54 fC at typ and 85.99 to 86.28 fC at slow, a
spread of 0.218 fC at typ_1p20V_25C and 0.295 fC at slow_1p08V_125C (row
``order_charge_classes_tel_dffr``, ``signoff sim signoff/tel.toml order``
of 2026-12-21).

The channel length of the first two delay inverters sets both delta and
the time at which DELAY3 clears the master after the CLK fall. At slow that
clear is still under way when the order bench opens its window, so any
difference between the rails then splits their charge between cycles, and
a longer channel widens the spread. At 0.32 um delta is 97.5% (typ) to
98.5% (slow) of the estimate in the same run. The extracted cell has
36.7 fF of wiring (TEL_DFFR.wiring_fF).

Capture and launch
------------------

The order bench (``benches/order.sp``, see the Order bench) stores each
value in TEL order, with the asserted rail 100 ps after the CLK rise and the
late rail 300 ps (typ) or 500 ps (slow) after it, and times the launch at
the next CLK rise with 5 fF on each output and 50 ps edges. The figures
below are from ``signoff sim signoff/tel.toml order`` of 2026-12-21 on the
extracted cell. Delta is 97% to 99% of the plan's estimate of 300 ps at typ
and 500 ps at slow, a little below SR2TEL_X1's, since the first two delay
inverters have shorter channels.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to asserted rail, 1 stored (Q) / 0 stored (Q_N) (ps)
     - 113.3 / 113.9
     - 179.0 / 179.9
   * - CLK to late rail, 1 stored (Q_N) / 0 stored (Q) (ps)
     - 408.1 / 406.3
     - 671.6 / 668.6
   * - delta, 1 / 0 stored (ps)
     - 294.8 / 292.4
     - 492.7 / 488.7
   * - charge from VDD per cycle, bit repeated, 1 / 0 (fC)
     - 96.47 / 96.49
     - 86.03 / 86.00
   * - charge, bit repeated, 1 less 0 in size (fC)
     - 0.02
     - 0.03
   * - wrong orders over both values
     - 0
     - 0

The charge above is that of a cycle that launches the bit it captures
again. The order bench's four (launched, captured) classes, with the pair
carrying the captured bit in the second high phase, give the figures below
from the same run. The spread over the four classes stays under the bound
of 0.40 fC of the row ``order_charge_classes_tel_dffr`` at both corners.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Charge from VDD per cycle (fC)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - launched 0, captured 0 / launched 1, captured 1
     - 96.49 / 96.47
     - 86.00 / 86.03
   * - launched 0, captured 1 / launched 1, captured 0
     - 96.33 / 96.54
     - 86.28 / 85.99
   * - greatest less least over the four classes
     - 0.22
     - 0.29

Both data branches of the launch stage are driven by SLAVE and SLAVE_N,
outputs of static inverters settled long before the CLK rise.

Liberty
-------

The characteriser (``python -m tel.characterise``, see the Characterisation)
times CLK to Q and CLK to Q_N with 1 and with 0 stored. The bit stored at
the last CLK fall sets which rail rises first at the next CLK rise, so the
Liberty names it as the internal node IQ of a state table (0 while RESET_B
is low, the value of D at a CLK fall with D and D_N apart) and gives each
output one timing group when IQ and one when !IQ. Each output thus carries
its asserted-rail delay in one group and its late-rail delay in the other,
and its fall in both stored bits. Both slave rails have cleared by the CLK
fall, so the fall of a rail differs by at most 0.1 ps between the two bits.
The model's specify block takes the same tables as path delays on ``IQ`` (a
wire on the stored bit), with an ``ifnone`` path at the slower figure of the
two for an unknown bit.

D and D_N have a setup and a hold against the CLK fall, RESET_B a recovery
and a removal against it, and CLK a minimum high pulse width, the shortest
high phase at which a rail that arrives with the cell's own asserted delay
after the CLK rise is stored and both output rails complete. The figures
below are read from the committed Liberty (``python -m tel.characterise``
of 2026-12-22), constraints at 0.02 ns on both pins and delays at 0.05 ns and
5 fF.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q when IQ / CLK to Q_N when !IQ, rise (asserted rail) (ps)
     - 120.8 / 121.3
     - 187.4 / 188.3
   * - CLK to Q_N when IQ / CLK to Q when !IQ, rise (late rail) (ps)
     - 415.0 / 413.2
     - 679.5 / 676.4
   * - CLK to Q when IQ / CLK to Q_N when !IQ, fall (own bit stored) (ps)
     - 94.3 / 93.7
     - 140.6 / 139.8
   * - CLK to Q when !IQ / CLK to Q_N when IQ, fall (ps)
     - 94.2 / 93.7
     - 140.6 / 139.8
   * - setup of D / D_N against the CLK fall (ps)
     - 116.6 / 116.6
     - 193.0 / 191.5
   * - hold of D / D_N against the CLK fall (ps)
     - -207.0 / -204.0
     - -341.8 / -338.8
   * - recovery / removal of RESET_B against the CLK fall (ps)
     - 118.2 / -86.9
     - 209.4 / -152.9
   * - minimum high pulse of CLK (ps)
     - 534.7
     - 895.6
   * - minimum low pulse of RESET_B (ps)
     - 154.9
     - 242.3
   * - capacitance of D, D_N, CLK, RESET_B (fF)
     - 1.54, 1.56, 14.3, 1.95
     - 1.49, 1.52, 13.8, 1.90

The hold is negative because CLK low resets the arbiter before a falling
rail can turn it. A setup or a recovery is positive and a removal negative,
so a rail must reach the arbiter, and RESET_B must rise, before the CLK
fall: the master rail is set in the high phase and only offered to the
slave from the CLK fall on. Between the recovery and the removal the cell
may store 1, 0 or neither bit, and the launch then has both rails together.

The arcs check of signoff does not simulate the setup and hold of D and
D_N ("no allowed input sequence shows them", since the settled outputs
equal CLK), so the capture bench stands in. It runs with the high phase at
the minimum pulse width and the asserted rail at the setup before the CLK
fall (interpolated at the bench's 30 ps transitions: 120.5 and 120.3 ps at
typ, 196.4 and 194.8 ps at slow), and with both rails falling 100 ps after
the CLK fall. Both bits are stored with the full delta at the next launch
(rows ``dffr_setup_1`` and ``dffr_setup_0``), and 30% short of the setup the
old bit is launched or both rails rise together (``dffr_setup_1_short``,
``dffr_setup_0_short``). A bit stored by a capture in a high phase of the
block's clock is captured again after the block's 2 ns low phase, with CLK
high for the minimum pulse width (534.5 ps at typ, 896.1 ps at slow, read
at its transitions), and launched again with the full delta (``dffr_repeat_1``
and ``dffr_repeat_0``). It pulses RESET_B low for the Liberty's minimum low
pulse (162.5 ps at typ, 243.3 ps at slow, read at its transitions) after a
stored 1, and the next launch is 0 with the full delta (``dffr_reset_wrong``);
30% shorter in the low phase, the 1 is launched again (``dffr_reset_short``).
The same bench releases RESET_B at the Liberty's
recovery (120.2 ps before the CLK fall at typ, 212.0 ps at slow, read at
its transitions), where the 1 is stored, and at its removal (87.9 ps and
154.6 ps before the fall), where the reset wins, and 30% short of each the
other way does not hold (rows ``dffr_recovery`` to ``dffr_removal_short``).
One row misses at slow. With CLK high for the minimum pulse width, the reset
wins only with RESET_B rising 153.0 ps or less before the CLK fall, and at
the Liberty's removal of 154.6 ps both rails rise together
(``dffr_removal_wrong``); the characteriser searches the removal with a
longer high phase, where it holds. It is on the pending list
(``signoff run signoff/tel.toml`` of 2026-12-22).

Views against the stored bit
----------------------------

Two benches hold the Liberty and the Verilog model to the cell in both
stored states. They drive and measure the cell's pins only, so they serve
any circuit behind them.

The fall bench (``benches/dffr_fall.sp`` with its post script
``tel/dffr_fall.py``, bench ``dffr_fall`` of ``signoff/tel.toml``) runs on
the extracted cell at both corners. Each case stores its bit by a settled
capture at the block's clock (6 ns, 4 ns high, 50 ps edges, RESET_B high
after power-up), launches it at the next CLK rise and captures the same bit
again, with the bit's rail 100 ps after CLK is high and the other rail delta
later. D and D_N stay high until 1 ns after the timed CLK fall, as in use.
Both edges of the timed cycle are the Liberty header's straight ramp at the
case's CLK transition, and both outputs carry the case's table load. The
post script reads the applied transitions and loads back from the run and
fails the run where a case is off its index point by more than 1%, where
the other bit's rail leads at the launch, or where D, D_N or an output is
not high when CLK begins to fall. It takes cell_fall (50% of CLK to 50% of
the output) and fall_transition (80% to 20%) of Q and Q_N, reads the
committed Liberty of the corner bilinearly at the applied transition and
load, and counts the items where the two differ by more than 5% of the
simulated figure or 2 ps, whichever is looser (row ``dffr_fall_outside``).

The bench covers seven of the 25 points of the fall tables: the reverse
diagonal, which takes every transition and every load of the index once,
and the two smallest diagonal points, where the Verilog delays and the
README's figures are read.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - CLK transition (ns)
     - Load (fF)
   * - 1, 0.4, 0.15, 0.05, 0.02
     - 1, 5, 15, 40, 100, in that order
   * - 0.02, 0.05
     - 1, 5

Each point is run with 1 and with 0 stored, and each run times both
outputs, so a corner gives 56 items. Each item is compared with the arc
whose ``when`` names its stored bit. The figures below are from the full
sign-off run (``signoff run signoff/tel.toml``) of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - items outside 5% or 2 ps, of 56
     - 0
     - 0
   * - Q_N cell_fall, 0 stored, 1 ns, 1 fF, simulated / Liberty (ps)
     - 240.42 / 240.15
     - 350.94 / 350.57
   * - Q cell_fall, 1 stored, 1 ns, 1 fF, simulated / Liberty (ps)
     - 240.92 / 240.64
     - 351.89 / 351.51
   * - Q_N fall_transition, 0 stored, 1 ns, 1 fF, simulated / Liberty (ps)
     - 49.87 / 50.04
     - 65.62 / 65.82
   * - greatest error, in % of the simulated figure
     - 0.61
     - 0.54

``make dffr-fall-check`` (``tel/dffr_fall_check.py``) simulates the Q_N
point with 0 stored at 1 ns and 1 fF again in a deck of its own, with 0
stored by a reset, pulse sources and trigger-to-target measures, and holds
the rows ``dffr_fall_q_n_0_delay`` and ``dffr_fall_q_n_0_transition`` of
the last signoff run to it within 2%. On the bench run above it read 240.40
and 49.92 ps at typ.

The model bench (``benches/dffr_first_rail_tb.v`` with its reader
``tel/dffr_model.py``, bench ``dffr_first_rail``) compiles the committed
model with Icarus and ``-gspecify``, so the path delays of the specify block
set the order of the outputs. It captures the sequence 0, 0, 1, 1, 0, 1, 0,
which changes the bit both ways, from TEL pairs at the block's clock (the
bit's rail 0.1 ns after the CLK rise, the other 0.3 ns later, both low
0.1 ns after the fall) and prints the first rise of Q and of Q_N after
every CLK rise. The reader counts the launches whose first rail is not the
stored bit's (row ``dffr_model_first_rail``), with a tie or a missing rise
counted as wrong, and fails the run on an incomplete or unreadable log or a
sequence that does not change the bit both ways. It runs as a command bench
of signoff with ``cell = "TEL_DFFR"`` so that it also compares the model's
ports with the extracted netlist that signoff hands it. The model has no
corner (its delays are the typical Liberty's), so signoff runs it at each
corner with the same figure.

In the full sign-off run of 2026-12-21 the model raised Q 0.121 ns and Q_N
0.415 ns after the CLK rise with 1 stored, and Q_N 0.121 ns and Q 0.413 ns
with 0 stored, so every one of the 7 launches had the stored bit's rail
first (row ``dffr_model_first_rail``, 0 at both corners). A test compiles
the committed model in the same bench and expects the same.

Arbiter resolution
------------------

The separation bench (``benches/dffr_separation.sp``) searches the least
time between the 50% crossings of D and D_N that still stores the first
rail, for D first and for D_N first, by halving from 10% of the delta
estimate six times, and reports the worse of the two. A smaller figure is a
better arbiter. The block study reads the row's bound, 5% of the delta
estimate (15 ps at typ, 25 ps at slow). The figures below are from
``signoff run signoff/tel.toml`` of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Least separation that stores the first rail
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - D_N first (ps)
     - 0.47
     - 0.78
   * - worse of D first and D_N first (ps)
     - 1.41
     - 2.34
   * - worse, in % of the delta estimate
     - 0.47
     - 0.47
   * - worse over 30 mismatch samples at typ, in % of 300 ps
     - 2.03 (6.1 ps)
     -

The search resolves 0.47 ps at typ and 0.78 ps at slow, so the figures
carry that much error upwards. A second simulation written apart
(``make order-check``, a grid of 21 cells in 0.25 ps steps) found 1.25 ps
with D first at typ against the bench's 1.41 ps, and agreed on delta
(294.70 against 294.81 ps) and charge (96.84 against 96.47 fC) with 1
stored. With D_N first a tie already stores 0, below what either search
resolves, so the comparison takes D first.

Reset
-----

The capture bench (``benches/dffr.sp``) pulses RESET_B low for its minimum
low pulse after a 1 is stored, once while CLK is low and once while it is
high, and holds it low through a high phase in which D rises first. The
next launch is 0 with the full delta in every case at both corners (row
``dffr_reset_wrong``). A decision
of the arbiter that RESET_B leaves in place is still captured if RESET_B
rises before the CLK fall less the recovery time of the Liberty.

Faults
------

Each fault is a patch in ``tests/faults/`` that the faults check of signoff
plants in a copy of the project. In the full sign-off run of 2026-12-22
every one of them was caught by the check named.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Fault
     - Planted bug, and the check that catches it
   * - ``rule_spacing_tel_dffr``
     - M1.b lowered by one grid step in the rule table, which TEL_DFFR uses
       at its minimum (``rule_spacing.patch``, shared with the other cells);
       drc of TEL_DFFR
   * - ``keeper_contact_tel_dffr``
     - the poly contact of the true rail's keeper (MP29, gate on Q)
       removed; lvs of TEL_DFFR
   * - ``dffr_arbiter_swapped``
     - D and D_N crossed at the arbiter's inputs (MN1 and MP1 take D_N,
       MN3 and MP4 take D) in the CDL and the generator alike, with every
       port list kept, so lvs passes and the cell stores the inverse of the
       first rail; the order row ``order_wrong_tel_dffr``
   * - ``dffr_arbiter_swapped_layout``
     - the same crossing in the generator alone; lvs of TEL_DFFR
   * - ``dffr_reset_width_short``
     - the capture bench's slow RESET_B pulse cut from the stated 243.3 ps
       to 200 ps; the row ``dffr_reset_wrong``
   * - ``dffr_repeat_high``
     - the capture bench's slow high phase put back to 748.519 ps, the least
       high pulse that the characteriser found while its runs left 0.49 ns
       of CLK low after the capture that stores the old bit; the row
       ``dffr_repeat_1``
