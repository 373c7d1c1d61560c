* TEL_DFFR: TEL flip-flop with reset, Q = Q_N = CLK, the stored bit's rail first

.SUBCKT TEL_DFFR D D_N CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I D_N:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B

* arbiter, two cross-coupled NAND gates on a shared CLK footer; ARB low marks D first, ARB_N low D_N first
MN1 ARB D ARB_S VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 ARB_S ARB_N ARB_FOOT VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN3 ARB_N D_N ARB_N_S VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN4 ARB_N_S ARB ARB_FOOT VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN5 ARB_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 ARB D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 ARB ARB_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 ARB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP4 ARB_N D_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 ARB_N ARB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 ARB_N CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* master, a set-reset latch that the arbiter sets while CLK is high
MN6 MASTER ARB MASTER_S VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN7 MASTER_S MASTER_B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP7 MASTER ARB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP8 MASTER MASTER_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN8 MASTER_B ARB_N MASTER_B_S VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN9 MASTER_B_S MASTER MASTER_B_R VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN10 MASTER_B_R RESET_B VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP9 MASTER_B ARB_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP10 MASTER_B MASTER VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP11 MASTER_B RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* clock inverter
MN11 CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* slave, a pass gate open while CLK is low and a clocked hold while it is high
MN12 MASTER CLK_B SLAVE VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP13 MASTER CLK SLAVE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN13 SLAVE_B SLAVE SLAVE_B_S VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN14 SLAVE_B_S RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP14 SLAVE_B SLAVE VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP15 SLAVE_B RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP16 HOLD_P SLAVE_B VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP17 SLAVE CLK_B HOLD_P VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN15 SLAVE CLK HOLD_N VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN16 HOLD_N SLAVE_B VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* the stored bit, buffered for the launch stage
MN17 BIT SLAVE_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP18 BIT SLAVE_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* launch, true rail
MN18 FOOT_D CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN19 DYN BIT FOOT_D VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN20 FOOT_LATE CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN21 DYN CLKD FOOT_LATE VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP19 DYN CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP20 DYN Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN22 Q DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP21 Q DYN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* launch, false rail
MN23 FOOT_D_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN24 DYN_N SLAVE_B FOOT_D_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN25 FOOT_LATE_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN26 DYN_N CLKD FOOT_LATE_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP22 DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP23 DYN_N Q_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN27 Q_N DYN_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP24 Q_N DYN_N VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* delay stage, as in SR2TEL_X1
MN28 DELAY1 CLK VSS VSS sg13_lv_nmos m=1 w=150.00n l=450.00n ng=1
MP25 DELAY1 CLK VDD VDD sg13_lv_pmos m=1 w=150.00n l=450.00n ng=1
MN29 DELAY2 DELAY1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=450.00n ng=1
MP26 DELAY2 DELAY1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=450.00n ng=1
MN30 DELAY3 DELAY2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP27 DELAY3 DELAY2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN31 CLKD DELAY3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP28 CLKD DELAY3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS TEL_DFFR
