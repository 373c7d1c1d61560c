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

* master, dual rail: both rails low until the arbiter's side sets one, once its slave rail has
* cleared; each is cleared by the other rail, and by DELAY3 after the CLK fall. Each rail carries
* its twin's reset devices, held off, so both draw the same charge
MP7 MASTER_P1 RESET VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP8 MASTER_P2 SLAVE MASTER_P1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP9 MASTER ARB MASTER_P2 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP10 MASTER VDD VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN6 MASTER ARB MASTER_C1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 MASTER_C1 VDD MASTER_C2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 MASTER_C2 DELAY3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN9 MASTER_C2 MASTER_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 MASTER RESET VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 MASTER_N_P1 VSS VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP12 MASTER_N_P2 SLAVE_N MASTER_N_P1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP13 MASTER_N ARB_N MASTER_N_P2 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP14 MASTER_N RESET_BI VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN11 MASTER_N ARB_N MASTER_N_C1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN12 MASTER_N_C1 RESET_BI MASTER_N_C2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN13 MASTER_N_C2 DELAY3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN14 MASTER_N_C2 MASTER VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN15 MASTER_N VSS VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* reset and clock inverters
MN16 RESET RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 RESET RESET_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN17 RESET_BI RESET VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 RESET_BI RESET VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN18 CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP17 CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* slave, dual rail: a rail's master sets it while CLK is low and its own keeper holds it;
* both rails clear once DELAY3 falls in the high phase, after the launch has read them. The master's
* device is the footer of each input stack, under the CLK_B device, because the master rail floats
* while the slave takes it and a series node under its gate would pull it down as CLK_B rises
MN19 SLAVE_B CLK_B SLAVE_B_F VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN20 SLAVE_B_F MASTER VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN21 SLAVE_B SLAVE SLAVE_B_K VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN22 SLAVE_B_K CLK_B VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP18 SLAVE_B_P CLK_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP19 SLAVE_B DELAY3 SLAVE_B_P VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP20 SLAVE_B SLAVE VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP21 SLAVE_B RESET_BI VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN23 SLAVE SLAVE_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP22 SLAVE SLAVE_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN24 SLAVE_N_B CLK_B SLAVE_N_B_F VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN25 SLAVE_N_B_F MASTER_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN26 SLAVE_N_B SLAVE_N SLAVE_N_B_K VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN27 SLAVE_N_B_K CLK_B VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP23 SLAVE_N_B_P CLK_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP24 SLAVE_N_B DELAY3 SLAVE_N_B_P VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP25 SLAVE_N_B SLAVE_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP26 SLAVE_N_B VDD VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN28 SLAVE_N SLAVE_N_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP27 SLAVE_N SLAVE_N_B VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* launch, true rail
MN29 FOOT_D CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN30 DYN SLAVE FOOT_D VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN31 FOOT_LATE CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN32 DYN CLKD FOOT_LATE VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP28 DYN CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP29 DYN Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN33 Q DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP30 Q DYN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* launch, false rail
MN34 FOOT_D_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN35 DYN_N SLAVE_N FOOT_D_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN36 FOOT_LATE_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN37 DYN_N CLKD FOOT_LATE_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP31 DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP32 DYN_N Q_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN38 Q_N DYN_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP33 Q_N DYN_N VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* delay stage, as in SR2TEL_X1 with shorter channels in its first two inverters, since DELAY3 also
* drives the master's and the slave's clearing devices
MN39 DELAY1 CLK VSS VSS sg13_lv_nmos m=1 w=150.00n l=320.00n ng=1
MP34 DELAY1 CLK VDD VDD sg13_lv_pmos m=1 w=150.00n l=320.00n ng=1
MN40 DELAY2 DELAY1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=320.00n ng=1
MP35 DELAY2 DELAY1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=320.00n ng=1
MN41 DELAY3 DELAY2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP36 DELAY3 DELAY2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN42 CLKD DELAY3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP37 CLKD DELAY3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS TEL_DFFR
