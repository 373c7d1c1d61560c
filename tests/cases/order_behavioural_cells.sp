* behavioural TEL_INV and TEL_AND2 for the order bench tests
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
