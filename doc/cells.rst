..
   -----------------------------------------------------------------------------
   cells.rst  circuits and layouts of the wadsum cells
   -----------------------------------------------------------------------------

============
wadsum cells
============

Every wadsum cell is a static CMOS circuit of sg13_lv_nmos and sg13_lv_pmos devices with
L = 0.13 um, drawn on the 3.78 um row of sg13g2_stdcell. Input pins connect to
transistor gates only, and every output is driven from the rails by a static CMOS
stage. An x1 output stage has the drive of sg13g2_inv_1 (Wn 0.74 um, Wp 1.12 um). The
CDL schematic of each cell is written from its topology and is never derived from the
layout.

1 Common layout
===============

Devices are SG13_dev PCell instances of one finger each, placed in chains at a gate
pitch of 0.51 um. Neighbours in a chain share a source or drain column. Diffusion is
shared only between fingers of one width, and unequal neighbours are parted by a
0.21 um diffusion break. The layout generator enforces this, because unequal PCells
overlapped at a column merge their contacts into shapes that the kit's DRC rejects.

The NMOS diffusion starts at y = 0.48 um, not at the 0.39 um of the kit cells, because
rule pSD.j requires 0.30 um from the tie pSD (top edge at 0.18 um) to NMOS diffusion.
The PMOS diffusion ends at y = 3.30 um, because the PMOS PCell draws its own pSD
0.30 um past its diffusion and that pSD must stop at the row's pSD top of 3.60 um.

The PCells cover every contact column with Metal1, so the only full-length Metal1
tracks lie in the gap between the two diffusions. The four tracks are listed below.

======  ==============  ===========  =================================================
Track   Centre y (um)   Width (um)   Use
======  ==============  ===========  =================================================
1       1.140           0.16         straps of internal nets, NMOS side
2       1.505           0.21         inputs, wide enough to take Via1
3       1.895           0.21         inputs, wide enough to take Via1
4       2.300           0.16         straps of internal nets, PMOS side
======  ==============  ===========  =================================================

Pins are Metal1. Each pin offers at least two Via1 positions on the 0.48 um x grid
that OpenROAD's tracks reach from the cell origin. Metal2 that belongs to an input is
part of that pin's LEF port, and Metal2 of an internal net is written as OBS. Metal2
inside a cell must leave every input at least one Via1 whose Metal2 landing clears
the cell's other Metal2, at each of the seven offsets between the 0.48 um sites and
the 0.42 um Metal2 tracks and in every orientation. ``make pin-access``
(``python -m wadsum.pinaccess``) places every cell so and runs OpenROAD's pin access.

The LEF gives each input an ANTENNAGATEAREA under ANTENNAMODEL OXIDE1 and each output
an ANTENNADIFFAREA, in the kit's form, on every layer of the pin's port. wadsum/lef.py
measures both on the drawn layout: the gate area is GatPoly over Activ on the net that
the pin's metal reaches through Cont, Metal1, Via1 and Metal2, and the diffusion area
is Activ off GatPoly on that net. A pin that reaches no gate or no diffusion stops the
writer. On the kit's sg13g2_xor2_1 layout the same measure gives the kit LEF's
0.4433 and 0.7064 um2. Every output below is the end columns of its inverter,
0.34 um x (0.74 + 1.12) um.

=============  ==================================  ==================================
Cell           ANTENNAGATEAREA (um2)               ANTENNADIFFAREA (um2)
=============  ==================================  ==================================
fa_mirror_x1   A 0.5824, B 0.5824, CI 0.4368       CO 0.6324, S 0.6324
ha_x1          A 0.3874, B 0.3874                  CO 0.6324, S 0.6324
maj3_x1        A 0.2964, B 0.2964, C 0.1482        X 0.6324
=============  ==================================  ==================================

2 fa_mirror_x1
==============

2.1 Function
------------

fa_mirror_x1 is the 28-transistor mirror full adder. Its carry stage forms
con = !(A·B + CI·(A + B)) and its sum stage forms sn = !(A·B·CI + con·(A + B + CI)).
Each stage drives an output inverter, so CO = A·B + CI·(A + B) and
S = A xor B xor CI. The cell is 20 sites (9.60 um) wide, against 27 sites for the kit
mapping in reports/area.md. The sizing study below uses the 28-site mapping of two
sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_and2_1, which Yosys chooses when CO is written
as A·B + CI·(A xor B).

The pins are listed below.

=====  =========  ============================================================
Pin    Direction  Shapes
=====  =========  ============================================================
A      input      Metal1 on track 2 at both ends of the cell, joined in Metal2
B      input      Metal1 on track 3, Metal2 arch over the con gate
CI     input      Metal1 on track 2, Metal2 arch over the con gate
CO     output     Metal1 column of the CO inverter (x 0.375 to 0.585 um)
S      output     Metal1 column of the S inverter (x 9.015 to 9.230 um)
VDD    supply     Metal1 rail at y = 3.78 um, 0.44 um wide
VSS    supply     Metal1 rail at y = 0, 0.44 um wide
=====  =========  ============================================================

2.2 Transistors
---------------

The table below gives every device of cells/fa_mirror_x1/fa_mirror_x1.cdl. The pull-up
of each stage is the mirror of its pull-down, and every body is tied to its rail.

======  =====  ======  ======  ======
Device  Gate   Drain   Source  W (um)
======  =====  ======  ======  ======
MNA1    A      nab     VSS     0.40
MNB1    B      con     nab     0.40
MNC1    CI     con     nc      0.40
MNA2    A      nc      VSS     0.40
MNB2    B      nc      VSS     0.40
MPA1    A      pab     VDD     0.72
MPB1    B      con     pab     0.72
MPC1    CI     con     pc      0.72
MPA2    A      pc      VDD     0.72
MPB2    B      pc      VDD     0.72
MNA3    A      ns1     VSS     0.40
MNB3    B      ns2     ns1     0.40
MNC3    CI     sn      ns2     0.40
MNK     con    sn      nq      0.40
MNA4    A      nq      VSS     0.40
MNB4    B      nq      VSS     0.40
MNC4    CI     nq      VSS     0.40
MPA3    A      ps1     VDD     0.72
MPB3    B      ps2     ps1     0.72
MPC3    CI     sn      ps2     0.72
MPK     con    sn      pq      0.72
MPA4    A      pq      VDD     0.72
MPB4    B      pq      VDD     0.72
MPC4    CI     pq      VDD     0.72
MNCO    con    CO      VSS     0.74
MPCO    con    CO      VDD     1.12
MNS     sn     S       VSS     0.74
MPS     sn     S       VDD     1.12
======  =====  ======  ======  ======

The internal PMOS is 0.72 um wide, 0.02 um narrower than in maj3_x1, so that a Via1
landing for input A fits between track 3 and the PMOS diffusion at the break between
the carry and sum stages.

2.3 Layout
----------

The cell is built from four chains, each separated from the next by a diffusion break.
The table below gives the NMOS columns and gates of each chain from left to right. The
PMOS chain above follows the same order, with VDD, pab, pc, pq, ps1 and ps2 in place of
VSS, nab, nc, nq, ns1 and ns2.

============  ============  ==============  =====================================================
Chain         Left x (um)   Wn / Wp (um)    NMOS columns and gates, left to right
============  ============  ==============  =====================================================
CO inverter   0.33          0.74 / 1.12     CO con VSS
carry stage   1.35          0.40 / 0.72     VSS A nab B con CI nc B VSS A nc
sum stage     4.41          0.40 / 0.72     VSS A nq B VSS CI nq con sn CI ns2 B ns1 A VSS
S inverter    8.49          0.74 / 1.12     VSS sn S
============  ============  ==============  =====================================================

The nc and pc columns of the carry stage and the nq and pq columns of the sum stage are
strapped on tracks 1 and 4. con joins its NMOS and PMOS columns at the left end of the
carry stage, next to the CO inverter, and sn at the right end of the sum stage, next to
the S inverter. Both inverter gates are contacted at y = 1.70 um.

Each of A, B and CI has gates in both stages, and the sum stage's con gate sits between
the two CI gates and the two B gates of that stage. With only tracks 2 and 3 free for
inputs, a layout of Metal1 and poly alone cannot route three inputs that each reach
both stages past the con gate. Metal2 is therefore used for the routes listed below.

=====  ===============  ==================================================================  =====
Net    Centre y (um)    Route                                                               LEF
=====  ===============  ==================================================================  =====
con    0.68             over the NMOS, from the CO inverter side (Via1 at x 1.10, y 1.70)   OBS
                        to the sum stage's con gate
CI     2.32             arch over the con gate, from the sum stage's first CI gate to its   port
                        second
B      2.74             arch over the con gate and the CI arch, from the sum stage's first  port
                        B gate to its second
A      3.16             over the PMOS, joining the carry stage's first A gate, the poly     port
                        bridge and the sum stage's last A gate
=====  ===============  ==================================================================  =====

The carry stage's last A gate and the sum stage's first A gate are joined by a poly
bridge across the break, contacted at y = 2.285 um. B runs on track 3 and CI on
track 2 from the carry stage up to their first gates in the sum stage.

The wiring capacitance extracted by signoff pex is 14.54 fF (`signoff run
signoff/wadsum.toml` in `make test`).

2.4 Sizing
----------

The internal stages use Wn 0.40 um and Wp 0.72 um, which leave room for the four
tracks. The figures below come from the pre-layout runs of
`python tools/sizing/sizing.py` (reports/sizing.md) at slow_1p08V_125C, with four
sg13g2_inv_1 loads on each output.

=============================  ===============  ===============  ===========
Sizing                         Worst arc (ps)   Energy (fJ)      Worst arc
                                                                 against kit
=============================  ===============  ===============  ===========
0.40 / 0.72 um, drawn          460.3            531.7            0.98
0.74 / 1.12 um                 394.8            602.8            0.84
kit mapping                    469.4            705.5            1.00
=============================  ===============  ===============  ===========

The drawn sizing is 2 % faster than the kit mapping on the worst arc and draws 25 %
less energy, while the kit mapping is 7 % faster averaged over all arcs. Widening every
internal device to 0.74 / 1.12 um would gain 14 % on the worst arc for 13 % more energy
and would close the track gap. Against 0.40 / 0.74 um, the 0.02 um narrower PMOS
changes the worst arc by 0.1 %.

3 maj3_x1
=========

3.1 Function
------------

maj3_x1 is the mirror carry stage of the full adder followed by an output inverter.
The stage forms xn = !(A·B + C·(A + B)), so X = A·B + C·(A + B). The cell is 9 sites
(4.32 um) wide, against 13 sites for the kit mapping (two sg13g2_nand2_1 and
sg13g2_o21ai_1).

The pins are listed below.

=====  =========  ============================================================
Pin    Direction  Shapes
=====  =========  ============================================================
A      input      two Metal1 pieces on track 2, joined in Metal2 over the PMOS
B      input      Metal1 on track 3
C      input      Metal1 on track 2, between the two pieces of A
X      output     Metal1 column of the inverter (x 3.735 to 3.945 um)
VDD    supply     Metal1 rail at y = 3.78 um, 0.44 um wide
VSS    supply     Metal1 rail at y = 0, 0.44 um wide
=====  =========  ============================================================

3.2 Transistors
---------------

The table below gives every device of cells/maj3_x1/maj3_x1.cdl.

======  =====  ======  ======  ======
Device  Gate   Drain   Source  W (um)
======  =====  ======  ======  ======
MNA1    A      nab     VSS     0.40
MNB1    B      xn      nab     0.40
MNC     C      xn      nc      0.40
MNA2    A      nc      VSS     0.40
MNB2    B      nc      VSS     0.40
MPA1    A      pab     VDD     0.74
MPB1    B      xn      pab     0.74
MPC     C      xn      pc      0.74
MPA2    A      pc      VDD     0.74
MPB2    B      pc      VDD     0.74
MNX     xn     X       VSS     0.74
MPX     xn     X       VDD     1.12
======  =====  ======  ======  ======

3.3 Layout
----------

The carry stage is one Euler path, and the inverter follows a diffusion break. The
table below gives the NMOS columns and gates from left to right, and the PMOS follows
with VDD, pab and pc in place of VSS, nab and nc.

============  ============  ==============  ===========================================
Chain         Left x (um)   Wn / Wp (um)    NMOS columns and gates, left to right
============  ============  ==============  ===========================================
carry stage   0.12          0.40 / 0.74     nc A VSS B nc C xn B nab A VSS
inverter      3.18          0.74 / 1.12     VSS xn X
============  ============  ==============  ===========================================

nc and pc are strapped on tracks 1 and 4. xn runs on the same tracks from its columns
to a link past the last input gate (x 2.97 um), which joins the two halves and reaches
the inverter gate at y = 1.70 um. B is contacted on track 3 and C on track 2. C's
contact lies between the two A gates on track 2, so A's two gates are joined in
Metal2 (rising from each gate's Via1 to y = 3.16 um over the PMOS), which is part of
A's LEF port. A first jumper along track 2 covered the Via1 positions of B and C, and
OpenROAD found no access point for them (doc/design_review.rst, case L1).

The wiring capacitance extracted by signoff pex is 5.31 fF (`signoff run
signoff/wadsum.toml` in `make test`).

3.4 Sizing
----------

The internal stage uses Wn 0.40 um and Wp 0.74 um. The figures below come from the
pre-layout runs of `python tools/sizing/sizing.py` (reports/sizing.md) at
slow_1p08V_125C, with four sg13g2_inv_1 loads on X.

=============================  ===============  ===============  ===========
Sizing                         Worst arc (ps)   Energy (fJ)      Worst arc
                                                                 against kit
=============================  ===============  ===============  ===========
0.40 / 0.74 um, drawn          255.2            173.8            0.85
0.74 / 1.12 um                 229.3            193.8            0.77
kit mapping                    299.0            215.3            1.00
=============================  ===============  ===============  ===========

The drawn sizing is 15 % faster than the kit mapping on the worst arc and draws 19 %
less energy, while the kit mapping is 12 % faster averaged over all arcs. Widening
every internal device to 0.74 / 1.12 um would gain 10 % on the worst arc for 12 % more
energy and would close the track gap.

4 ha_x1
=======

4.1 Function
------------

ha_x1 is the 14-transistor static CMOS half adder. A NAND2 forms con = !(A·B), and an
OAI21 forms sn = !((A + B)·con), which is the complement of A xor B. Each drives an
output inverter, so CO = A·B and S = A xor B. The cell is 12 sites (5.76 um) wide,
against 13 sites for the kit mapping in reports/area.md (sg13g2_xor2_1 and
sg13g2_and2_1), which the sizing study below uses too.

The pins are listed below.

=====  =========  =================================================================
Pin    Direction  Shapes
=====  =========  =================================================================
A      input      Metal1 landing between track 3 and the OAI21 PMOS (x 2.570 to
                  3.580 um, y 2.185 to 2.395 um)
B      input      Metal1 on track 2 (x 1.400 to 3.730 um)
CO     output     Metal1 column of the CO inverter (x 0.165 to 0.375 um), widened to
                  x 0.625 um between y 1.40 and 2.00 um
S      output     Metal1 column of the S inverter (x 5.265 to 5.475 um), widened to
                  x 5.135 um between y 1.40 and 2.00 um
VDD    supply     Metal1 rail at y = 3.78 um, 0.44 um wide
VSS    supply     Metal1 rail at y = 0, 0.44 um wide
=====  =========  =================================================================

4.2 Transistors
---------------

The table below gives every device of cells/ha_x1/ha_x1.cdl. In the OAI21 the con
device sits next to sn in the pull-down and parallel to the A and B series pair in the
pull-up.

======  =====  ======  ======  ======
Device  Gate   Drain   Source  W (um)
======  =====  ======  ======  ======
MNB1    B      con     nab     0.74
MNA1    A      nab     VSS     0.74
MPB1    B      con     VDD     1.12
MPA1    A      con     VDD     1.12
MNK     con    sn      nq      0.40
MNA2    A      nq      VSS     0.40
MNB2    B      nq      VSS     0.40
MPA2    A      pab     VDD     0.72
MPB2    B      sn      pab     0.72
MPK     con    sn      VDD     0.72
MNCO    con    CO      VSS     0.74
MPCO    con    CO      VDD     1.12
MNS     sn     S       VSS     0.74
MPS     sn     S       VDD     1.12
======  =====  ======  ======  ======

4.3 Layout
----------

The cell is built from four chains, each separated from the next by a diffusion break.
The table below gives the NMOS columns and gates of each chain from left to right. The
PMOS columns are CO and VDD in the CO inverter, VDD, con and VDD in the NAND2, VDD,
pab, sn and VDD in the OAI21, and VDD and S in the S inverter.

============  ============  ==============  ====================================
Chain         Left x (um)   Wn / Wp (um)    NMOS columns and gates, left to right
============  ============  ==============  ====================================
CO inverter   0.12          0.74 / 1.12     CO con VSS
NAND2         1.14          0.74 / 1.12     con B nab A VSS
OAI21         2.67          0.40 / 0.72     nq A VSS B nq con sn
S inverter    4.71          0.74 / 1.12     VSS sn S
============  ============  ==============  ====================================

The gap tracks of section 1 are used as follows. Tracks 1 and 4 exist only over the
OAI21, because the wide diffusions of the NAND2 leave room for tracks 2 and 3 alone.

=====  ==================================================================================
Track  Use
=====  ==================================================================================
1      nq strap of the OAI21, and sn from its NMOS column to the link at x = 4.50 um
2      B, contacted on the B gates of the NAND2 and the OAI21
3      con, from the link at x = 1.14 um to the OAI21's con gate
4      sn from its PMOS column to the link, and the landing of A (0.21 um wide at
       y = 2.29 um)
=====  ==================================================================================

con rises from the NAND2 NMOS column into the link left of the NAND2, and the NAND2's
PMOS con column drops straight onto track 3. sn joins its NMOS and PMOS columns at the
link right of the OAI21. The A gate of the NAND2 and the A gate of the OAI21 beside it
are joined by a poly bridge under track 3 (y 1.89 to 2.04 um), and A is contacted on
the OAI21 gate at y = 2.29 um. The landing for A fits because the OAI21 PMOS is 0.72 um
wide and so ends at y = 2.58 um.

Each inverter gate is reached by a poly strip from a contact at y = 1.70 um next to its
link (x 0.90 and 4.86 um). This keeps the contact clear of the output column, which
widens across the gate until a Via1 position falls on the 0.48 um grid (x 0.48 and
5.28 um). The CO column itself would lie on the grid only with a left margin of
0.33 um, which leaves 0.03 um beside the S inverter.

The cell is one site wider than the estimate of 11 sites. That estimate shared one
diffusion chain between the NAND2 and the OAI21, and such a chain needs the con device
of the OAI21 pull-down next to VSS. The chain then reads con nab VSS nq sn nq on the
NMOS side, the nq strap closes over the sn column, and sn can leave only through
Metal2. The NAND2 cannot share the chain of the CO inverter either, because con would
then rise between the NAND2 gates and the OAI21 and cut the way of A and B. With four
chains the cell is Metal1 only.

The wiring capacitance extracted by signoff pex is 6.13 fF (`signoff run
signoff/wadsum.toml`).

4.4 Sizing
----------

The NAND2 has the widths of sg13g2_nand2_1 and the OAI21 uses Wn 0.40 um and Wp
0.72 um. The figures below come from the pre-layout runs of
`python tools/sizing/sizing.py` (reports/sizing.md) at slow_1p08V_125C, with four
sg13g2_inv_1 loads on each output. Each sizing gives the NAND2 first and the OAI21
second.

=============================  ===============  ===============  ===========
Sizing                         Worst arc (ps)   Energy (fJ)      Worst arc
                                                                 against kit
=============================  ===============  ===============  ===========
0.74 / 1.12 + 0.40 / 0.72 um,  284.4            171.0            1.24
drawn
0.40 / 0.72 + 0.40 / 0.72 um   301.8            166.9            1.32
0.74 / 1.12 + 0.74 / 1.12 um   251.3            183.5            1.10
kit mapping                    229.2            162.3            1.00
=============================  ===============  ===============  ===========

The NAND2 can be as wide as the inverters because its region needs only tracks 2 and
3. Against 0.40 / 0.72 um it makes CO rise 22 % faster and the worst arc 6 % faster, for
2 % more energy. The OAI21 keeps 0.40 / 0.72 um, the widest sizing that leaves track 1
for nq and the landing for A on track 4. A 0.74 / 1.12 um OAI21 would gain a further
12 % on the worst arc for 7 % more energy.

The drawn cell is 24 % slower than the kit mapping on the worst arc and draws 5 % more
energy. Its slowest S edges pass the NAND2, the OAI21 and the S inverter, while
sg13g2_xor2_1 drives S from its second stage, so no sizing of this topology reaches the
kit mapping. ha_x1 saves one site against the kit mapping.

5 Cells not drawn yet
=====================

The cells below complete the library. Each will follow the rules above.

============  ==================  =======  ============================================================
Cell          Function            Outputs  Topology
============  ==================  =======  ============================================================
fa_cd1_x1     full adder          S, CO    three-block composition CD1
fa_ab1_x1     full adder          S, CO    three-block composition AB1 (transmission function)
fa_mirror_x2  full adder          S, CO    fa_mirror_x1 with output stages of sg13g2_inv_2 drive
maj3_x2       majority            X        maj3_x1 with an output stage of sg13g2_inv_2 drive
xor3_x1       three-input XOR     X        to be chosen, with a restored output
xnor3_x1      three-input XNOR    Y        to be chosen, with a restored output
maji3_x1      inverted majority   Y        mirror carry stage alone
============  ==================  =======  ============================================================

fa_cd1_x1 and fa_ab1_x1 follow the three-block composition of "Performance and Power
Consumption Analysis of Full Adders Designed in 32nm Technology", Section III. Block 1
forms H = A xor B and its complement, block 2 forms S = H xor CI, and block 3 forms
CO = H'·A + H·CI. The letters of each name choose the block variants. The figures of
that paper are not available in its text, so the transistor networks chosen for each
block will be given here with their reasons.

In fa_cd1_x1 the node in front of each restoring stage is a single-polarity pass node.
Such a node sits a threshold below a rail (about 84 % of VDD for an NMOS passing a
high at the slow corner), and the restoring stage brings the pin to the rail. When
fa_cd1_x1 is drawn, this document will state the polarity of each such node.
