* TEL_AND2: differential domino AND, Y = CLK & A & B, Y_N = CLK & (A_N | B_N)

.SUBCKT TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B

* true rail, A next to the dynamic node
MN1 FOOT CLK VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN2 MID B FOOT VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN3 DYN A MID VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MP1 DYN CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 DYN Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN4 Y DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 Y DYN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* false rail, one footer for each branch
MN5 FOOT_A_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN6 DYN_N A_N FOOT_A_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN7 FOOT_B_N CLK VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN8 DYN_N B_N FOOT_B_N VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP4 DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP5 DYN_N Y_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN9 Y_N DYN_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 Y_N DYN_N VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS TEL_AND2
