************************************************************************
* ha_x1.cdl  14-transistor static CMOS half adder
************************************************************************

.SUBCKT ha_x1 CO S A B VDD VSS
*.PININFO A:I B:I CO:O S:O VDD:B VSS:B

* NAND2, con = !(A.B)
MNB1 con B   nab VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA1 nab A   VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB1 con B   VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MPA1 con A   VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1

* OAI21 pull-down, sn = !((A + B).con)
MNK  sn  con nq  VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNA2 nq  A   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB2 nq  B   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1

* OAI21 pull-up
MPA2 pab A   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPB2 sn  B   pab VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPK  sn  con VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1

* output inverters
MNCO CO  con VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPCO CO  con VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MNS  S   sn  VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPS  S   sn  VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
