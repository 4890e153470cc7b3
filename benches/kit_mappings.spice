************************************************************************
* kit_mappings.spice  kit gate mappings of the wadsum functions
************************************************************************

* The full adder as Yosys builds it from $fa in a kit-only block: S from
* two xor2, CO from the propagate and generate terms.
.subckt kit_fa CO S A B CI VDD VSS
xpropagate p    A B     VDD VSS sg13g2_xor2_1
xsum       S    p CI    VDD VSS sg13g2_xor2_1
xgenerate  g    A B     VDD VSS sg13g2_and2_1
xcarry     CO   p CI g  VDD VSS sg13g2_a21o_1
.ends

* The full adder from the cells Yosys chooses for the catalogue's functions
* (reports/area.md), connected as in its netlist. S is taken through CO.
.subckt kit_fa_yosys CO S A B CI VDD VSS
xinvert    an   A       VDD VSS sg13g2_inv_1
xall       nall CI B A  VDD VSS sg13g2_nand3_1
xnone      nbc  CI B    VDD VSS sg13g2_nor2_1
xsome      nmaj CI B A  VDD VSS sg13g2_a21oi_1
xcarry     CO   nbc nmaj VDD VSS sg13g2_nor2_1
xsum       S    an nbc CO nall VDD VSS sg13g2_a22oi_1
.ends

* Majority from the cells Yosys chooses for it (reports/area.md).
.subckt kit_maj3 X A B C VDD VSS
xboth      nab  A B     VDD VSS sg13g2_nand2_1
xeither    nc   A B C   VDD VSS sg13g2_o21ai_1
xout       X    nab nc  VDD VSS sg13g2_nand2_1
.ends

* Half adder from the cells Yosys chooses for it (reports/area.md).
.subckt kit_ha CO S A B VDD VSS
xsum       S    A B     VDD VSS sg13g2_xor2_1
xcarry     CO   A B     VDD VSS sg13g2_and2_1
.ends
