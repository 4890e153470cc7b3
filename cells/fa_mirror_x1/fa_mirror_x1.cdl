************************************************************************
* fa_mirror_x1.cdl  28-transistor mirror full adder
************************************************************************

.SUBCKT fa_mirror_x1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B

* carry stage pull-down, con = !(A.B + CI.(A + B))
MNA1 nab A   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB1 con B   nab VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNC1 con CI  nc  VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNA2 nc  A   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB2 nc  B   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1

* carry stage pull-up
MPA1 pab A   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPB1 con B   pab VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPC1 con CI  pc  VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPA2 pc  A   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPB2 pc  B   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1

* sum stage pull-down, sn = !(A.B.CI + con.(A + B + CI))
MNA3 ns1 A   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB3 ns2 B   ns1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNC3 sn  CI  ns2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNK  sn  con nq  VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNA4 nq  A   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB4 nq  B   VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNC4 nq  CI  VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1

* sum stage pull-up
MPA3 ps1 A   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPB3 ps2 B   ps1 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPC3 sn  CI  ps2 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPK  sn  con pq  VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPA4 pq  A   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPB4 pq  B   VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MPC4 pq  CI  VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1

* output inverters
MNCO CO  con VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPCO CO  con VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
MNS  S   sn  VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPS  S   sn  VDD VDD sg13_lv_pmos m=1 w=1.12u   l=130.00n ng=1
.ENDS
