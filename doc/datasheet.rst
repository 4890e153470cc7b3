..
   -----------------------------------------------------------------------------
   datasheet.rst  wadsum library datasheet
   -----------------------------------------------------------------------------

================
wadsum datasheet
================

1 Library
=========

wadsum is a library of adder cells for the IHP SG13G2 process that abut
sg13g2_stdcell in its own rows. Every cell carries its own substrate and well ties
under the rails, so no tap cells are needed. The library parameters are listed below.

=====================  ==========================================================
Parameter              Value
=====================  ==========================================================
PDK                    ihp-sg13g2 0.3.0
Devices                sg13_lv_nmos, sg13_lv_pmos, L = 0.13 um
Supply                 1.2 V
Row height             3.78 um
Site                   CoreSite, 0.48 um
Rails                  Metal1, 0.44 um wide, VSS at y = 0 and VDD at y = 3.78 um
Pins                   Metal1, at least two Via1 positions on the 0.48 um x grid
=====================  ==========================================================

The cells will be characterised at the two corners below, which match two Liberty
corners of sg13g2_stdcell.

=================  =======  ========  ===============
Corner             Process  VDD (V)   Temperature (C)
=================  =======  ========  ===============
typ_1p20V_25C      tt       1.20      25
slow_1p08V_125C    ss       1.08      125
=================  =======  ========  ===============

2 Cells
=======

The cells built now are listed below. The kit mapping is the set of sg13g2_stdcell
gates that Yosys chooses for the same function. doc/cells.rst gives the circuits,
layouts and sizing of these cells and the topologies of the cells not drawn yet.

============  ==========  =====  ==========  ===================
Cell          Function    Sites  Width (um)  Kit mapping (sites)
============  ==========  =====  ==========  ===================
fa_mirror_x1  full adder  20     9.60        28
maj3_x1       majority    9      4.32        13
============  ==========  =====  ==========  ===================

3 Views
=======

The views available now are listed below.

=============  =====================  ====================================================
View           Location               Notes
=============  =====================  ====================================================
GDS            build/gds/CELL.gds     built from cells/CELL/CELL.rb by ``make``, never
                                      committed
Netlist        build/extracted/       extracted by ``signoff extract``
LEF            lef/wadsum.lef         committed copy of build/lef/wadsum.lef, held
                                      equal to it by signoff's rebuilt check
=============  =====================  ====================================================

There is no Liberty view and no Verilog model yet. Until they are written, the cells
have no timing or power data for synthesis or static timing, and no model for logic
simulation.

4 Open items
============

Every item of the library that is not met yet is listed, with its reason, in
signoff/pending. The list includes the cells not drawn yet and the spec rows whose
benches are not built. The site goals of fa_mirror_x1 (20 sites) and maj3_x1 (9 sites)
pass, judged on the boundary area that signoff's lvs check reports.
