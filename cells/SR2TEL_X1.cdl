* SR2TEL_X1: single-rail to TEL converter, Y = Y_N = CLK, the rail that D selects first

.SUBCKT SR2TEL_X1 D CLK Y Y_N VDD VSS
*.PININFO D:I CLK:I Y:O Y_N:O VDD:B VSS:B

* true rail, one footer for each branch
MN1 FOOT_D CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 DYN D FOOT_D VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN3 FOOT_LATE CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN4 DYN CLKD FOOT_LATE VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 DYN CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 DYN Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN5 Y DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 Y DYN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* false rail, one footer for each branch
MN6 FOOT_D_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN7 DYN_N D_N FOOT_D_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN8 FOOT_LATE_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN9 DYN_N CLKD FOOT_LATE_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP4 DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP5 DYN_N Y_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN10 Y_N DYN_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 Y_N DYN_N VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* data inverter
MN11 D_N D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP7 D_N D VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* delay stage, two long-channel inverters and two buffers
MN12 DELAY1 CLK VSS VSS sg13_lv_nmos m=1 w=150.00n l=450.00n ng=1
MP8 DELAY1 CLK VDD VDD sg13_lv_pmos m=1 w=150.00n l=450.00n ng=1
MN13 DELAY2 DELAY1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=450.00n ng=1
MP9 DELAY2 DELAY1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=450.00n ng=1
MN14 DELAY3 DELAY2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 DELAY3 DELAY2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN15 CLKD DELAY3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 CLKD DELAY3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS SR2TEL_X1
