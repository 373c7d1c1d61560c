* TEL_INV: differential domino inverter, Y = CLK & A_N, Y_N = CLK & A

.SUBCKT TEL_INV A A_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I CLK:I Y:O Y_N:O VDD:B VSS:B

* true rail
MN1 FOOT CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 DYN A_N FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 DYN CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 DYN Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN3 Y DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 Y DYN VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* false rail
MN4 FOOT_N CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN5 DYN_N A FOOT_N VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP4 DYN_N CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP5 DYN_N Y_N VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN6 Y_N DYN_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 Y_N DYN_N VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS TEL_INV
