* behavioural TEL_INV, TEL_AND2, SR2TEL_X1 and TEL_DFFR for the order and TEL_DFFR bench tests
* Each input is read through a linear ramp from 25% to 75% of VDD, AND is the least and OR the
* greatest of the ramps, and each rail drives an RC stage. A hard step would move with the time
* step of the deck, while these rails cross exactly when their deciding input crosses half VDD.
.subckt TEL_INV A A_N CLK Y Y_N VDD VSS
bstep_y step_y VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), min(max(2 * v(A_N) / v(VDD) - 0.5, 0), 1))
bstep_y_n step_y_n VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), min(max(2 * v(A) / v(VDD) - 0.5, 0), 1))
ry step_y Y 10k
ry_n step_y_n Y_N 10k
cy Y VSS 10f
cy_n Y_N VSS 10f
.ends TEL_INV

.subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS
bstep_y step_y VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), min(min(max(2 * v(A) / v(VDD) - 0.5, 0), 1), min(max(2 * v(B) / v(VDD) - 0.5, 0), 1)))
bstep_y_n step_y_n VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), max(min(max(2 * v(A_N) / v(VDD) - 0.5, 0), 1), min(max(2 * v(B_N) / v(VDD) - 0.5, 0), 1)))
ry step_y Y 10k
ry_n step_y_n Y_N 10k
cy Y VSS 10f
cy_n Y_N VSS 10f
.ends TEL_AND2

* SR2TEL_X1 with its delay stage as a 300 ps line, so delta is exactly 300 ps. The rails follow D
* as long as CLK is high and hold nothing, unlike the domino rails of the cell.
.subckt SR2TEL_X1 D CLK Y Y_N VDD VSS
tdelay CLK VSS clkd VSS z0=50 td=300p
rdelay clkd VSS 50
bstep_y step_y VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), max(min(max(2 * v(D) / v(VDD) - 0.5, 0), 1), min(max(2 * v(clkd) / v(VDD) - 0.5, 0), 1)))
bstep_y_n step_y_n VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), max(1 - min(max(2 * v(D) / v(VDD) - 0.5, 0), 1), min(max(2 * v(clkd) / v(VDD) - 0.5, 0), 1)))
ry step_y Y 10k
ry_n step_y_n Y_N 10k
cy Y VSS 10f
cy_n Y_N VSS 10f
.ends SR2TEL_X1

* TEL_DFFR with its arbiter, master and reset as smooth gates behind 1 ps RC stages, a slave that
* follows the master while CLK is low, and its delay stage as a 300 ps line, so delta is exactly
* 300 ps and the arbiter resolves a separation of a few picoseconds. The arbiter's clock stays high
* for 76 ps after the CLK fall and RESET_B reaches the master 180 ps late, which puts the point where
* RESET_B rising decides the capture 104 ps before the CLK fall, between the typical Liberty's
* recovery and removal at the capture deck's edges.
.subckt TEL_DFFR D D_N CLK RESET_B Q Q_N VDD VSS
tarbiter CLK VSS clk_late VSS z0=50 td=76p
rarbiter clk_late VSS 50
treset RESET_B VSS reset_late VSS z0=50 td=180p
rreset reset_late VSS 50
barbiter_clock arbiter_clock VSS v = max(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), min(max(2 * v(clk_late) / v(VDD) - 0.5, 0), 1))
barb arb_drive VSS v = v(VDD) * (1 - min(max(2 * v(D) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(arb_n) / v(VDD) - 0.5, 0), 1) * v(arbiter_clock))
barb_n arb_n_drive VSS v = v(VDD) * (1 - min(max(2 * v(D_N) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(arb) / v(VDD) - 0.5, 0), 1) * v(arbiter_clock))
rarb arb_drive arb 1k
rarb_n arb_n_drive arb_n 1k
carb arb VSS 1f
carb_n arb_n VSS 1f
bmaster master_drive VSS v = v(VDD) * (1 - min(max(2 * v(arb) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(master_b) / v(VDD) - 0.5, 0), 1))
bmaster_b master_b_drive VSS v = v(VDD) * (1 - min(max(2 * v(arb_n) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(master) / v(VDD) - 0.5, 0), 1) * min(max(2 * v(reset_late) / v(VDD) - 0.5, 0), 1))
rmaster master_drive master 1k
rmaster_b master_b_drive master_b 1k
cmaster master VSS 1f
cmaster_b master_b VSS 1f
bslave slave_drive VSS v = min(max(2 * v(RESET_B) / v(VDD) - 0.5, 0), 1) * ((1 - min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1)) * v(master) + min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1) * v(slave))
rslave slave_drive slave 1k
cslave slave VSS 10f
tdelay CLK VSS clkd VSS z0=50 td=300p
rdelay clkd VSS 50
bstep_q step_q VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), max(min(max(2 * v(slave) / v(VDD) - 0.5, 0), 1), min(max(2 * v(clkd) / v(VDD) - 0.5, 0), 1)))
bstep_q_n step_q_n VSS v = v(VDD) * min(min(max(2 * v(CLK) / v(VDD) - 0.5, 0), 1), max(1 - min(max(2 * v(slave) / v(VDD) - 0.5, 0), 1), min(max(2 * v(clkd) / v(VDD) - 0.5, 0), 1)))
rq step_q Q 10k
rq_n step_q_n Q_N 10k
cq Q VSS 10f
cq_n Q_N VSS 10f
.ends TEL_DFFR
