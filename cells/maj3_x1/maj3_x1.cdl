************************************************************************
* maj3_x1.cdl  majority of three, mirror carry stage and inverter
************************************************************************

.SUBCKT maj3_x1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B

* carry stage pull-down
MNA1 nab A  VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB1 xn  B  nab VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNC  xn  C  nc  VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNA2 nc  A  VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB2 nc  B  VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1

* carry stage pull-up, the mirror of the pull-down
MPA1 pab A  VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MPB1 xn  B  pab VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MPC  xn  C  pc  VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MPA2 pc  A  VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MPB2 pc  B  VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1

* output inverter
MNX  X   xn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX  X   xn VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
