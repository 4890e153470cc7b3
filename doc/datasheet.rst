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

The cells are characterised at the two corners below, which match two Liberty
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
gates that Yosys chooses for the same function (section 5). doc/cells.rst gives the
circuits, layouts and sizing of these cells and the topologies of the cells not drawn
yet.

============  ==========  =====  ==========  ===================
Cell          Function    Sites  Width (um)  Kit mapping (sites)
============  ==========  =====  ==========  ===================
fa_mirror_x1  full adder  20     9.60        27
fa_cd1_x1     full adder  24     11.52       27
fa_ab1_x1     full adder  25     12.00       27
maj3_x1       majority    9      4.32        13
ha_x1         half adder  12     5.76        13
============  ==========  =====  ==========  ===================

3 Views
=======

The views available now are listed below.

=============  ===============================  ==========================================
View           Location                         Notes
=============  ===============================  ==========================================
GDS            build/gds/CELL.gds               built from cells/CELL/CELL.rb by
                                                ``make``, never committed
Netlist        build/extracted/CELL.spice       extracted by ``signoff extract``
Tables         build/char/CELL_CORNER.json      written by wadsum.characterise, never
                                                committed
LEF            lef/wadsum.lef                   committed copy of build/lef/wadsum.lef
Liberty        lib/wadsum_CORNER.lib            committed copy of build/lib/, written by
                                                wadsum.liberty from the tables
Verilog        verilog/wadsum.v                 committed copy of build/verilog/wadsum.v,
                                                written by wadsum.verilog from the Liberty
=============  ===============================  ==========================================

signoff's rebuilt check holds every committed copy equal to the view just built.

4 Characterisation
==================

4.1 Method
----------

Every cell is characterised on the netlist that ``signoff extract`` writes, with the
kit's sg13_lv models of the corner, in one single-threaded ngspice run per cell and
corner. Each input is driven by a straight ramp and each output carries a plain
capacitor. Every edge of an input is simulated under every state of the other inputs
in which it switches an output, at every point of the grid below. Each edge is a run of
its own and starts from the DC operating point of the state before it, because the
floating stack nodes of the mirror stages keep the charge of an earlier edge for tens
of nanoseconds. All outputs carry the same load in a run.

The grid is the one of sg13g2_stdcell, so a wadsum arc is legal wherever a kit cell of
the same drive is. An x2 cell keeps the first load and doubles the others, as the kit's
x2 cells do. Each output's max_capacitance is its last load, each input's
max_transition the last slew, and the library header carries the kit's defaults and
``in_place_swap_mode : match_footprint``. Cells of one function share a
cell_footprint (fa, ha, maj3), so the resizer swaps a cell only for another drive of
the same function.

=======================  ===================================  =====================
Item                     Value                                Liberty attribute
=======================  ===================================  =====================
Input slew (20 to 80 %)  0.0186, 0.0966, 0.174, 0.3294,       index_1
                         0.6408, 1.263, 2.5074 ns
Output load, x1          0.001, 0.0234, 0.039, 0.0648,        index_2
                         0.108, 0.18, 0.3 pF
Delay threshold          50 % of VDD at input and output      input/output_threshold
Slew thresholds          20 and 80 % of VDD                   slew_lower/upper
Largest time step        25 ps or 1/200 of the window,        none
                         trtol 0.1, gear
End of a run             input ramp over and every output     none
                         within 0.5 % of its rail
=======================  ===================================  =====================

A run ends at an ngspice breakpoint once its input ramp is over and every output is
within 0.5 % of its rail. Its window, which grows with slew and load, only bounds it,
and a run whose outputs are more than 2 % off their rails at its end fails.

Output transition is nearly flat against input slew in many arcs, and then steps down
slightly as input slew rises in some of them. reports/transition_dips.md counts these
steps at the typical corner with three ngspice settings. With trtol 0.5 and a 25 ps
step, 102 of 2,940 entries stepped down by more than 0.1 %. With the library's trtol
0.1 there are 56, and with a 2 ps step 46, by up to 0.63 %. Those that a 2 ps step
leaves are not step control and stay in the tables as measured. Most lie on S of
fa_mirror_x1 and ha_x1 between 0.33 and 1.26 ns, where the input reaches the output
stage both directly and through the carry stage. The rest are at the lightest load and
the two fastest slews, on CO of fa_mirror_x1 and X of maj3_x1. sg13g2_stdcell's
typical Liberty has no such step.

The Liberty file gives each arc as one timing group per side state, with its ``when``,
its ``sdf_cond`` and its own sense, as sg13g2_xor2_1 does. Beside them, each input and
output pair has one group without ``when`` that holds the element-wise maximum over the
side states. A full adder input therefore has four conditional S groups and two CO
groups, maj3_x1 has two per input, and an ha_x1 input has two S groups and one CO
group. The Verilog model carries each conditional
group as an ``if`` path and the group without ``when`` as an ``ifnone`` path, so that an
input change that no condition covers still has a delay.

Internal energy is the charge drawn from VDD from the start of an input edge to the
end of its run, less the standing current before the edge, times VDD, less the charge
that each rising output has put on its load by then, times VDD. An edge that switches S
and CO is counted once and shared equally between their two groups. After the outputs
settle, floating stack nodes go on drawing a few nA for tens of nanoseconds, and that
tail is not counted. It is largest on the smallest entries. For ha_x1 B rising to S
with A low at 0.0966 ns and 0.001 pF, the run counts 2.19 fJ and the same run held
20 ns longer 2.59 fJ (test_energy_tail_after_the_stop in tests/test_characterise.py,
which holds the ratio between 0.75 and 1).

Each related pin of an output has one internal_power group without ``when`` beside its
conditional groups, as in sg13g2_stdcell, so that a tool without state information
does not read zero. Its tables are the element-wise mean of the conditional groups of
that pin, the side states being taken as equally likely. With A toggling, B high and CI
low at 0.05 ns and 0.012 pF, OpenSTA gives 67.1 fJ of internal and switching energy
per cycle of fa_mirror_x1 against 68.1 fJ drawn from VDD in ngspice. With A toggling
under all four states of B and CI at 0.0966 ns and 0.0234 pF, and only the groups
without ``when`` left in the library, OpenSTA gives 75.6 fJ against a mean of 75.5 fJ
over the four ngspice cycles. Both are tests/test_power.py at typ_1p20V_25C. Pin capacitance is the charge that the input source delivers over its swing, at
0.0966 ns and the lightest load, averaged over the side states, per edge. Leakage is the
DC power of all sources at each input state, and the cell's figure is their mean.

Transitions that move two or more inputs at once are characterised apart, in the
matrix bench's drive rather than with ideal ramps (section 4.3).

4.2 Figures
-----------

The table below is read from build/char/CELL_CORNER.json as written by ``make char``
on this commit. Delays are at the grid point of 0.0966 ns input slew and 0.0234 pF
load, over all arcs and both edges of each output.

============  ======  ===============  ================  ===============  =========
Cell          Output  typ delay (ps)   slow delay (ps)   typ slew max     Leakage
                                                         (ps)             typ (pW)
============  ======  ===============  ================  ===============  =========
fa_mirror_x1  CO      237 to 253       365 to 393        118              313
fa_mirror_x1  S       217 to 354       333 to 552        118              313
fa_cd1_x1     CO      196 to 379       298 to 595        118              523
fa_cd1_x1     S       278 to 398       429 to 631        117              523
fa_ab1_x1     CO      231 to 352       348 to 548        115              522
fa_ab1_x1     S       254 to 370       389 to 591        116              522
maj3_x1       X       191 to 212       287 to 326        110              145
ha_x1         CO      148 to 178       217 to 268        107              269
ha_x1         S       192 to 233       288 to 356        108              269
============  ======  ===============  ================  ===============  =========

The input capacitances at the typical corner are given below, each as the mean of its
rise and fall figures. CI of fa_cd1_x1 and fa_ab1_x1 drives only its inverter, so a
carry into those cells sees less than half the load of fa_mirror_x1's CI.

============  ======  ======  ======
Cell          A (fF)  B (fF)  CI or
                              C (fF)
============  ======  ======  ======
fa_mirror_x1  8.92    9.17    7.17
fa_cd1_x1     7.99    7.60    3.27
fa_ab1_x1     6.79    6.60    2.94
maj3_x1       4.38    3.77    2.03
ha_x1         4.73    5.17    none
============  ======  ======  ======

4.3 Verilog model
-----------------

The Verilog model takes every single-input delay from the Liberty groups at an input
slew of 0.05 ns and a load of 0.0115 pF, the load of four sg13g2_inv_1 inputs. The
typical corner is the default branch, and the macro slow_1p08V_125C
(``-Dslow_1p08V_125C`` in Icarus) selects the slow one. Icarus Verilog applies the
delays only with ``-gspecify``.

Two or three inputs that change together often switch an output faster than any one of
them alone. maj3_x1 X falls in 83.7 ps on 011 to 000 at typ_1p20V_25C, against
132.0 ps for its fastest single-input change. Liberty arcs cannot hold such delays, so
the characteriser also runs every transition that moves two or more inputs and switches
an output, from the DC operating point of the state before. These runs use the matrix
bench's drive (each input through sg13g2_buf_1 from a 0.05 ns ramp, each output loaded
by four sg13g2_inv_1 inputs), and a delay runs from the last moving input's 50 %
crossing to the output's last 50 % crossing. With ideal ramps at the model's 0.05 ns
slew, the same delays read 12 to 17 % slower than the bench measures, because the
buffered pins switch in 14 to 81 ps and the inputs cross a few picoseconds apart. The
delays go into the Liberty file as the user-defined attributes below, which OpenSTA and
Yosys read without a warning.

==========================  =======  =================================================
Attribute                   Group    Value
==========================  =======  =================================================
wadsum_multi_input_pins     cell     input order of the state vectors, such as "A B CI"
wadsum_multi_input_drive    cell     how the inputs were driven and the outputs loaded
wadsum_multi_input_rise     pin      "BEFORE>AFTER DELAY, ..." in ns, one entry per
                                     transition that raises the output
wadsum_multi_input_fall     pin      the same for the transitions that lower it
==========================  =======  =================================================

The Verilog writer turns them into edge-sensitive conditional paths, such as
``if (A == 1'b1 && B == 1'b1) (posedge C => (X +: C)) = 0.0900;``. A path is written
for an input only in a final state of the other inputs in which that input alone
cannot switch the output, so it never fires on a single-input change. Its edge is the
one that moves the output in the input's own sense, so an input that moves against the
output (C falling on maj3_x1 001 to 110) does not enable it. Full adders and maj3_x1
get six such paths per corner on CO or X, ha_x1 two on CO, and S none, because every
single input switches S. When several inputs change at one instant, Icarus takes the
shortest enabled path among them. Each path delay is one of its own transitions'
delays, chosen to give the least sum of squared relative errors over all listed
transitions of that output.

Each output takes its new level one ``#0`` step after the inputs change. With a plain
continuous assignment, Icarus 13 sometimes chose a path on a partly updated input
state, depending on the order of the assignments. In test models with random delays it
differed from the final-state reading on up to 22 of 64 full-adder switches, and with
the ``#0`` step on none. tests/test_views.py compares Icarus with the writer's own
reading on every transition of the built model, in both assignment orders. Yosys reads
the outputs as plain logic once ``proc`` has run, as in the equivalence proofs of
tests/test_techmap.py.

An initial block also computes the outputs once at time zero, after a ``#0`` step. An
output whose inputs never change therefore holds the cell's function from the start.
The block stands inside ```ifndef SYNTHESIS`` and ```ifndef YOSYS``, because Yosys
rejects a computed initial value. A model that computed the outputs only on an input change left such a
cell at X for the whole simulation, and every register behind it too.
tests/test_views.py sets every input state of every cell four ways (at declaration and
never changed, at time zero in port order and in reverse order, and after a ``#0``
step), at both compiled corners, with and without ``-gspecify``.

The paths fire only for inputs that change at the same instant and in the same
scheduling region. Inputs that arrive apart get single-input delays, and the matrix
bench therefore applies every input of a transition at the last one's crossing. With
one blocking and one non-blocking assignment at the same instant, the output is
evaluated between the two, and the first input's single-input path decides
(maj3_x1 011 to 000, tests/test_views.py). The paths also hold only without SDF, at the two
compiled corners. An SDF written by OpenSTA from the slow-corner Liberty file has no
entry for them, since their delays are not timing arcs. Icarus 13 discards COND entries
and writes each IOPATH without COND onto every path between its two pins, edge paths
included, so after annotation every path takes its slowest side state and a
multi-input change takes the slow single-input delay of its fastest moving input.
Annotated onto the typical branch, maj3_x1 011 to 000 gives 216.4 ps, against
134.2 ps from the slow branch without SDF and 84.9 ps from the typical branch. For
fa_mirror_x1 CO on 011 to 000 the figures are 284.2, 178.9 and 112.7 ps
(tests/test_sdf.py). For conditional and multi-input delays, simulate without SDF at a
compiled corner.

The table below gives the matrix bench's agreement between the extracted cells and
the model at both corners, from ``signoff run signoff/wadsum.toml`` on this commit
(matrix_CELL, section 7). Each figure is the error of the model's least, average or
worst delay over all 56 transitions (12 for ha_x1) against the cell's.

============  =================  ==========  ============  ==========
Cell          Corner             Least (%)   Average (%)   Worst (%)
============  =================  ==========  ============  ==========
fa_mirror_x1  typ_1p20V_25C      2.18        5.61          1.59
fa_mirror_x1  slow_1p08V_125C    2.73        7.48          3.49
maj3_x1       typ_1p20V_25C      1.36        1.64          5.82
maj3_x1       slow_1p08V_125C    1.78        0.94          8.59
ha_x1         typ_1p20V_25C      0.27        2.12          1.98
ha_x1         slow_1p08V_125C    0.28        1.24          1.14
============  =================  ==========  ============  ==========

A path conditioned on the final state cannot tell every multi-input change apart
from the single-input changes into the same state, and S gets no such path. Taken one
at a time, S of fa_mirror_x1 on the changes that move all three inputs misses by 41 to
45 % where the inputs end in a mixed state (110 to 001 gives 156.8 ps in the model
against 283.6 ps at typ_1p20V_25C) and by 24 to 36 % on 000 to 111 and 111 to 000.
maj3_x1 reads 10 to 16 % slow where one input moves against the output (100 to 011),
and at slow_1p08V_125C fa_mirror_x1 CO reads 10.5 and 11.2 % fast on 000 to 110 and
000 to 101, two-input changes slower than either single one. The worst delay of
maj3_x1 at slow_1p08V_125C, 268.2 ps on 000 to 110, is also such a change, which the
model gives 244.0 ps. fa_cd1_x1 CO misses by 27 to 33 % on 000 to 011, 111 to 001
and 111 to 010, and fa_ab1_x1 CO by 40 to 41 % on 000 to 110 and 67 to 71 % on 111 to
001, with S of both within 17 %. These figures are from ``make compare`` on this
commit, and these misses are listed in signoff/pending. The pooled rows above pass.

5 Area
======

Every cell of the LEF is compared with its kit mapping by ``make area``, which runs
``python -m wadsum.area`` and writes build/reports/area.md, committed as
reports/area.md. A Verilog module is written from each cell's Liberty functions in
wadsum/catalogue.py and mapped by Yosys with ``synth`` and ``abc -liberty`` on
sg13g2_stdcell_typ_1p20V_25C.lib. The widths of the chosen gates are read from the
kit LEF.

The table below is from the run of ``make area`` on this commit (Yosys 0.69, kit
Liberty revision 0.1.4). Widths are in 0.48 um sites.

============  =====  ========================================  =========  =====
Cell          Sites  Kit gates chosen by Yosys                 Kit sites  Ratio
============  =====  ========================================  =========  =====
fa_mirror_x1  20     sg13g2_a21oi_1, sg13g2_a22oi_1,           27         0.74
                     sg13g2_inv_1, sg13g2_nand3_1,
                     2 x sg13g2_nor2_1
fa_cd1_x1     24     the same as fa_mirror_x1                  27         0.89
fa_ab1_x1     25     the same as fa_mirror_x1                  27         0.93
ha_x1         12     sg13g2_and2_1, sg13g2_xor2_1              13         0.92
maj3_x1       9      2 x sg13g2_nand2_1, sg13g2_o21ai_1        13         0.69
============  =====  ========================================  =========  =====

Every cell is smaller than its kit mapping. The mapping depends on how the
function is written. The catalogue gives CO of the full adder as a majority, and
written as A·B + CI·(A xor B) the same function maps to two sg13g2_xor2_1,
sg13g2_a21o_1 and sg13g2_and2_1 (28 sites, a separate Yosys 0.69 run of the same
commands, outside ``make area``). The sizing study in doc/cells.rst uses that 28-site
mapping. For context, the CMOS full adder of Table I of "Performance and Power
Consumption Analysis of Full Adders Designed in 32nm Technology", the topology of
fa_mirror_x1, has 28 transistors, and the same table gives 17 for CD1 and 16 for AB1,
which fa_cd1_x1 and fa_ab1_x1 draw with 32 devices each (doc/cells.rst, section 5).

6 Blocks
========

A design for OpenROAD-flow-scripts on the ihp-sg13g2 platform takes the cells by
setting WADSUM_HOME and including block/wadsum.mk at the end of its config.mk
(README.md, "Using the cells in a design"). The fragment adds the LEF, the GDS of every
macro in the LEF and the Liberty files of both corners, and passes
block/techmap/wadsum_cells.v as ADDER_MAP_FILE. That map runs after extract_fa and
turns every full adder into fa_mirror_x1, or into ha_x1 where one input is tied low.
The platform keeps its own adder architecture, and nothing is kept from the resizer.

In the area mode (``WADSUM_AREA_MODE = 1``) the fragment also passes
block/techmap/wadsum_map.v through SYNTH_OPERATIONS_ARGS. It turns every bit of a $fa
or $alu into an adder slot, so adders become ripple chains of wadsum cells once
constants are folded.

The blocks are listed below. Each registers its inputs and outputs with kit
flip-flops, and each includes block/wadsum.mk as a user's design does.

========  =====================================  ===========  ===========================
Block     Contents                               Mapping      wadsum cells (routed)
========  =====================================  ===========  ===========================
mac8      8x8 signed multiplier, 20-bit          fragment     59 fa_mirror_x1, 5 fa_ab1_x1,
          accumulator                                         12 maj3_x1
ripple8   8-bit adder                            area mode    6 fa_mirror_x1, 1 fa_ab1_x1,
                                                              1 ha_x1
mul4x4    4x4 multiplier                         area mode    6 fa_mirror_x1, 1 fa_ab1_x1,
                                                              9 ha_x1
datapath  8-bit adders, 4x4 multiplier, 8-bit    area mode    14 fa_mirror_x1, 8 fa_cd1_x1,
          comparator (a >= b)                                 8 fa_ab1_x1, 10 ha_x1,
                                                              8 maj3_x1
========  =====================================  ===========  ===========================

A comparison written in RTL maps to full adders whose S is left open, so the
comparator of datapath is a chain of maj3_x1 instances placed by name and kept from the
resizer. The adder map chooses fa_mirror_x1 alone, so datapath also holds one 8-bit
ripple chain of fa_cd1_x1 and one of fa_ab1_x1, placed by name in the same way
(block/datapath/ripple8_named.v). datapath is the block of signoff's routed check.

The three full adders share the cell_footprint fa, and the platform sets
MATCH_CELL_FOOTPRINT, so the resizer may swap one for another. It turned 5 of the 64
full adders of mac8 and one of ripple8 and of mul4x4 into fa_ab1_x1.

mac8, ripple8 and mul4x4 are compared with kit-only runs of the platform as it ships.
ABC and the resizer restructure kit gates across adder bits, while a wadsum cell stays
whole, so the two runs of a pair do not hold the same adders. A pair through the
fragment runs at the kit-only flow's minimum period plus 10 %, where the wadsum run must
meet the clock with less cell area. A pair in the area mode runs at the wadsum flow's
minimum period plus 10 %, where it is judged on cell area and power. The minimum
period is the clock period less the least setup slack of a search run at
BLOCK_SEARCH_NS, which must be at least 15 % under the period that run reaches, so
that synthesis and the resizer work against a clock they cannot meet. Its path of
least slack must run from register to register, because the port delays of the SDC
scale with the clock. Each clock is
rounded up to 10 ps and written in block/BLOCK/clock.mk. The kit-only runs read no
wadsum file, so their figures are stored in block/reference/ by ``make kit-reference``
with a digest of each part of their inputs, and CI routes only the wadsum side.

Each routed netlist is simulated in Icarus Verilog against the block's RTL
(wadsum/gatesim.py), kit cells on the platform's Verilog model and wadsum cells on
verilog/wadsum.v, at the block's clock with seed 1. 1000 cycles hold the inputs in runs
of 50, so that mac8's accumulator climbs to its upper bits, and 2000 cycles then give
every input a random value. Every register and output bit must equal the RTL's a
quarter period after each clock edge, with no unknown level. Every register must also
take both levels, and no two registers may hold the same level on every cycle, so that
each is tested on its own. Every run passes. The simulation has no delays beyond 10 ps
from clock to Q on the kit's flip-flops, which keeps a register from racing the clock
tree. Its VCD gives OpenSTA the
activity of every pin, and that power, read with the final SPEF, is the figure of merit.
Zero-delay activity leaves out glitches. On one fa_mirror_x1 the method agrees with
ngspice to 0.1 % when one input changes per cycle, and reads 4.9 % low when all three
inputs take random levels (reports/activity_power.md, written by
``python tools/probes/activity_power.py``). OpenSTA's propagated estimate, with every
input at activity 0.5 and no simulation, is kept in reports/block.md for reference. It
strays far from simulated activity through chains of adders, so no result is judged on it.

The figures below are from reports/block.md, written by ``make block-report`` on this
commit at the typical corner. The cell area leaves out fill cells.

=================================  ========  ========  ========  ========  ========  ========
Figure                             mac8      mac8      ripple8   ripple8   mul4x4    mul4x4
                                   wadsum    kit only  wadsum    kit only  wadsum    kit only
=================================  ========  ========  ========  ========  ========  ========
Clock (ns)                         3.94      3.94      1.75      1.75      1.85      1.85
Least slack (ns)                   -0.102    0.283     0.086     0.704     0.085     0.275
Cell area (um2)                    8277.3    11947.8   1961.4    2229.9    1718.2    2048.5
Cell area without registers (um2)  6446.6    10113.5   736.6     1005.2    932.6     1264.6
Power, total (uW)                  1628.1    2164.8    1432.3    1523.8    918.2     1093.3
Power, combinational cells (uW)    624.7     1144.8    106.7     175.8     151.1     255.4
=================================  ========  ========  ========  ========  ========  ========

Through the fragment, mac8 takes 0.69 of the kit-only cell area and 0.75 of its power,
but it misses the kit-only clock by 0.102 ns. Its path of least slack passes 10
fa_mirror_x1, 1 fa_ab1_x1 and 4 maj3_x1, with the full adders at 0.16 to 0.30 ns each, and it
stands in signoff/pending until the x2 drives. Both runs of mac8 keep their buffers
(``SKIP_BUFFER_REMOVAL``), because the flow's incremental global route stopped on the
wadsum run when repair_timing removed them (design review, case W12). In the area
mode, ripple8 and mul4x4 meet their clocks with 0.88 and 0.84 of the kit-only cell
area and 0.94 and 0.84 of its power. The flip-flops and clock tree, which both runs of a
pair share, draw most of that power, and the combinational cells alone take 0.61 and
0.59. Their ripple chains give minimum periods of 1.664 and 1.765 ns at those clocks,
against 1.046 and 1.575 ns for the kit-only runs, which is the cost of the area mode.

7 Benches
=========

Two benches run on the netlist of ``signoff extract`` under signoff, at both corners,
as ``[[bench]]`` commands in signoff/wadsum.toml. levels_CELL (wadsum/levels.py)
takes the DC operating point at every input vector with one sg13g2_inv_1 input on
each output, and reports the lowest high and highest low level over the vectors where
the truth table expects them, with function errors counted apart. matrix_CELL
(wadsum/matrix.py) runs every ordered transition between input vectors once, 2 ns
apart, in one transient. Each input is driven by sg13g2_buf_1 from an ideal 50 ps
ramp, and each output carries four sg13g2_inv_1 inputs. A delay runs from the 50 %
crossing of the last input to change to the output's 50 % crossing. Power is the
charge drawn from the cell's own supply over all transitions, times VDD, over their
time, and PDP is power times average delay. The expected switch count of each output
follows from the truth table, and every crossing of half VDD is counted, so a glitch
shows as extra switches.

Each transition is measured after the one predecessor that the order gives it, and
floating stack nodes remember that predecessor. In another order, one delay of
fa_mirror_x1 moved by up to 14 % and its worst delay by 2.8 % (design review, case V6).

The same transitions then run through build/verilog/wadsum.v in Icarus with
``-gspecify``, in the branch of the corner, and every input that moves in a
transition is applied at the crossing of the last one. The model's least, average and
worst delay are compared with the netlist's over all transitions and over the
transitions that move one input. Inputs that arrive apart get single-input delays in
the model, as in the bench's reference, and inputs that move together take the
multi-input paths of section 4.3.

The figures below are from ``signoff run signoff/wadsum.toml --only spec`` on this
commit (build/signoff/wadsum/spec/). Both levels are at the rails for every cell
(lowest high 100 %, highest low under 0.0001 %), with no function error. Every
switch count equals the count from the truth table.

============  ===============  ======  =======  ======  =====  =====  ========  ========
Cell          Corner           Least   Average  Worst   Power  PDP    Model     Model
                               (ps)    (ps)     (ps)    (uW)   (fJ)   error,    error,
                                                                      all (%)   single (%)
============  ===============  ======  =======  ======  =====  =====  ========  ========
fa_mirror_x1  typ_1p20V_25C    110.3   204.9    305.9   11.78  2.415  5.61      1.67
fa_mirror_x1  slow_1p08V_125C  174.2   330.1    492.1   9.22   3.043  7.48      3.56
fa_cd1_x1     typ_1p20V_25C    104.2   229.1    347.9   19.11  4.378  3.52      5.47
fa_cd1_x1     slow_1p08V_125C  166.8   371.2    566.7   15.18  5.635  2.76      8.90
fa_ab1_x1     typ_1p20V_25C    106.1   215.5    313.7   19.07  4.110  1.58      2.44
fa_ab1_x1     slow_1p08V_125C  171.1   348.6    517.5   15.14  5.276  2.01      1.61
maj3_x1       typ_1p20V_25C    83.7    129.8    164.6   5.26   0.683  5.82      4.36
maj3_x1       slow_1p08V_125C  131.8   207.5    268.2   4.13   0.857  8.59      2.31
ha_x1         typ_1p20V_25C    70.4    130.5    174.8   10.98  1.432  2.12      5.99
ha_x1         slow_1p08V_125C  111.9   208.5    281.6   8.60   1.794  1.24      1.14
============  ===============  ======  =======  ======  =====  =====  ========  ========

The model errors are the largest of the least, average and worst errors, and the pooled
figures agree within 10 % on every cell at both corners, over all transitions and over
single-input transitions. Taken one transition at a time, every single-input
delay of fa_mirror_x1, fa_ab1_x1, maj3_x1 and ha_x1 agrees with the model within 10 %,
the largest error being 7.6 %, on ha_x1 CO fall on 11 to 01 at typ_1p20V_25C and
fa_mirror_x1 CO rise on 100 to 110 at slow_1p08V_125C. fa_cd1_x1 CO rise on 010 to 110
at slow_1p08V_125C reads 10.09 %, and stands in signoff/pending. The model holds each single-input delay at a 0.05 ns input slew,
while the buffered pins see 14 to 81 ps. The multi-input changes that miss one at a
time are given in section 4.3.

The kit comparison (reports/compare.md, written by ``make compare`` on this commit)
runs the same bench on each cell's kit mapping, built from kit cells extracted from
the kit's layout. The full adder has two mappings. kit_fa is two sg13g2_xor2_1,
sg13g2_and2_1 and sg13g2_a21o_1 (28 sites), the chain that the library replaces.
kit_fa_yosys holds the cells that Yosys chooses for the function (27 sites). Input
drive is the power that the input buffers spend on a design's inputs. The ratios of
wadsum over kit at typ_1p20V_25C are given below.

============  ============  =====  =======  =====  =====  ====  ==========
Cell          Kit mapping   Sites  Average  Worst  Power  PDP   Power with
                                   delay    delay               drive
============  ============  =====  =======  =====  =====  ====  ==========
fa_mirror_x1  kit_fa        0.71   1.21     1.10   0.66   0.80  0.77
fa_mirror_x1  kit_fa_yosys  0.74   1.10     0.90   0.83   0.91  0.89
fa_cd1_x1     kit_fa        0.86   1.35     1.25   1.08   1.46  1.04
fa_cd1_x1     kit_fa_yosys  0.89   1.23     1.02   1.34   1.64  1.20
fa_ab1_x1     kit_fa        0.89   1.27     1.13   1.07   1.37  1.01
fa_ab1_x1     kit_fa_yosys  0.93   1.15     0.92   1.34   1.54  1.17
maj3_x1       kit_maj3      0.69   1.17     0.95   0.82   0.96  0.78
ha_x1         kit_ha        0.92   1.20     1.19   1.05   1.27  0.96
============  ============  =====  =======  =====  =====  ====  ==========

Every wadsum cell is smaller than its kit mapping and 10 to 35 % slower on average.
fa_mirror_x1 and maj3_x1 draw less power and have a lower PDP. fa_cd1_x1 and fa_ab1_x1
save 3 and 2 sites against kit_fa but are slower on average and draw 7 to 8 % more
power from their own supply, so their PDP is 37 to 46 % above it. Their extracted
wiring is 18.6 and 19.6 fF, against 14.5 fF for fa_mirror_x1, and a change of A or B
passes two gates to H and the sum stage and output inverter after it. ha_x1 draws 5 % more
from its own supply, so its PDP is 27 % above the kit's xor2 and and2 pair, but its
inputs take less drive, and with drive it draws 4 % less. Both kit full adders
glitch through half VDD (kit_fa 46 crossings of S and 36 of CO against 32,
kit_fa_yosys 38 of S), and with four sg13g2_inv_1 inputs on each output the wadsum
cells do not. With a lighter load in the same bench, such as one sg13g2_inv_1 input
and no wire or 0.001 pF alone, S of fa_mirror_x1 crosses half VDD where it must hold
low, on 000 to 110, and at 0.001 pF also on 000 to 101, at both corners. Its sum stage
evaluates the new inputs while con still holds its old level, so S starts towards VDD
until the carry stage switches con, and a light load follows that pulse.

The matrix of fa_mirror_x1 at typ_1p20V_25C from the same run is given below, in ps
as CO / S, with '-' where the output holds. Rows are the vector before the
transition and columns the vector after it, as A B CI.

.. include:: ../reports/matrix_fa_mirror_x1.rst

The heat map below shows the same delays. It is written by the same run of
``make compare`` (reports/matrix_fa_mirror_x1.png).

.. image:: ../reports/matrix_fa_mirror_x1.png
   :alt: delay of fa_mirror_x1 CO and S for every transition at typ_1p20V_25C

8 Open items
============

Every item of the library that is not met yet is listed, with its reason, in
signoff/pending. The list includes the cells not drawn yet, the spec rows of those
cells, the multi-input changes that the Verilog model misses one at a time, and the
edge paths that signoff's liberty check reads as single-input arcs. The site goals of
fa_mirror_x1 (20 sites), maj3_x1 (9 sites) and ha_x1 (12 sites) pass, judged on the
boundary area that signoff's lvs check reports.
