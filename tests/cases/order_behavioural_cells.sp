* behavioural TEL_INV, TEL_AND2 and SR2TEL_X1 for the order bench tests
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
