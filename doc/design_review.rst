..
   -----------------------------------------------------------------------------
   design_review.rst  failing cases found in the library plan
   -----------------------------------------------------------------------------

====================
wadsum design review
====================

The library plan was searched for concrete cases in which it would fail. This
document keeps each case with its fix and with the test or run that must show the case
gone. Severity is high where the library or its CI would fail, medium where a
requirement would be missed and low otherwise.

1 Plan review
=============

The plan review came before any cell was drawn, and its fixes are part of the
plan. Its findings are listed below. A test that is not built yet is named with the
part of the library that adds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - NMOS PCells of 0.74, 0.50 and 0.74 um overlapped at their shared columns merge
       their contacts into 0.16 x 0.26 um shapes, which the kit's DRC rejects (CntB.a1,
       CntB.b2, CntB.h1, Gat.d).
     - high
     - Diffusion is shared only between fingers of one width and broken between
       unequal neighbours. Wide devices are built from equal fingers, and the site
       estimates count the breaks.
     - tests/test_layout.py on tests/cases/unequal_neighbours.rb, where the generator
       must insert a break, then signoff drc on every cell.
     - passing for fa_mirror_x1 and maj3_x1
   * - R2
     - The ihp-sg13g2 platform of OpenROAD-flow-scripts ignores ADDITIONAL_LIBS, so
       synthesis keeps the wadsum instances unmapped and stops at
       ``check -assert -mapped``.
     - high
     - wadsum's Liberty is given through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and
       ADDITIONAL_FAST_LIBS.
     - tests/test_block.py reads the synthesis report of block/datapath and finds each
       wadsum cell with its Liberty area, and block/figures.tcl times a path through a
       wadsum instance in OpenSTA.
     - fixed
   * - R3
     - The block as first planned never holds every row cell, so signoff's routed check
       fails on a missing instance. ORFS lowers $alu before ADDER_MAP_FILE, one map
       serves one full-adder topology, bit 0 becomes a full adder, no net drives five
       loads, and ABC prefers xnor3_x1 and kit gates.
     - high
     - The techmap is passed by SYNTH_OPERATIONS_ARGS ``-extra-map``. Every row cell
       that mapping would not place is instantiated by name under ``dont_touch``, and
       each x2 cell drives at least five registers.
     - ``python -m wadsum.blockcells`` stops the datapath run between synthesis and
       floorplan unless every row cell is present, tests/test_block.py repeats it, and
       signoff routed passes on block/datapath.
     - fixed for fa_mirror_x1, ha_x1 and maj3_x1. The cells not drawn yet are
       listed in signoff/pending.
   * - R4
     - A Liberty fault that drops the ``when`` of one A-to-S group of four passes,
       because signoff takes a group without ``when`` beside conditioned twins as the
       default arc and holds it only to the span of the side states.
     - high
     - The planted fault drops the ``when`` of every A-to-S group of fa_mirror_x1, so
       each group is held to the slowest side state.
     - [[fault]] a_to_s_when (tests/faults/a_to_s_when.patch), which must fail
       arcs item fa_mirror_x1/typ_1p20V_25C/delay/A-S~pos/fall.
     - caught: ``signoff run`` names the slowest side state, 184.5 ps in the table
       against 220.6 ps in ngspice
   * - R5
     - With conditional specify paths only, Icarus switches CO with no delay on the 8
       multi-input transitions into 000 or 111, and without ``-gspecify`` it ignores
       specify delays. A separate Verilog bench cannot replay the matrix bench's input
       crossings.
     - high
     - Each pin pair gets a group without ``when`` for its slowest side state, carried
       as an ``ifnone`` path. The model runs with ``-gspecify`` inside the matrix
       bench, which replays the measured crossings. Single-input agreement rows stand
       beside the all-transition rows, and misses are listed with their figures.
     - tests/test_views.py, where 110 to 000 and 000 to 111 must give CO its
       ``ifnone`` delay in Icarus with ``-gspecify``, then matrix_CELL at both
       corners. tests/test_matrix.py replays fa_mirror_x1 and finds no CO switch
       under 50 ps.
     - fixed. The all-transition rows pass since the multi-input paths of S1
   * - R6
     - Removing the inverter after a pass node inverts the output, so the levels bench
       reads 0 % for a copy whose levels are good. After a transmission gate the
       levels stay full and no DC check can fail.
     - medium
     - The patch swaps the complements that feed the last pass stage to keep the
       function. The levels bench reports levels over the vectors where the truth
       table expects them and counts function errors apart. fa_cd1_x1's restored nodes
       are single-polarity pass nodes, and a fault that would need a weaker cell is
       listed as not catchable.
     - The [[fault]] fa_cd1_x1_restore (tests/faults/fa_cd1_x1_restore.patch) must
       fail fa_cd1_x1_high. Its log reads a high level of 84.35 % of VDD at the slow
       corner and 84.07 % at the typical one, with no function error.
     - fixed. levels_CELL counts function errors apart (tests/test_levels.py), and
       the restoring stage that the fault removes is an inverter with a
       cross-coupled pMOS pair (section 13, T5)
   * - R7
     - Views written in place leave [[rebuilt]] nothing separate to compare, so a
       stale committed Liberty passes. The Liberty fault would also repeat the
       12-minute characterisation.
     - medium
     - Characterisation tables are kept in build/char/. The writers produce build/lib,
       build/lef and build/verilog, signoff judges those, and [[rebuilt]] compares them
       with the committed copies.
     - signoff's rebuilt check on lef/, lib/ and verilog/, and the a_to_s_when build
       (``make liberty-writer``), which rewrites both Liberty files from build/char/
       in seconds.
     - passing
   * - R8
     - The CI budget took 56 of the 60 minutes on 2 cores, 12 of them in the fault
       rebuild.
     - low
     - The views split of R7 and a Liberty fault that fails one arcs item bring the
       budget to 46 minutes.
     - Step times of .ci/run on 2 cores. Held to two cores with taskset, a whole
       .ci/run on a fresh clone with three cells and five block runs took 25.3 min:
       installs 47 s, layouts 11 s, extraction 5 s, characterisation 194 s, views
       3 s, blocks 977 s and ``make test`` 283 s. With the benches and the kit
       comparison added, a fresh-clone run at commit c01c356 took 11.1 min:
       characterisation 62 s, compare 69 s, blocks 330 s and ``make test`` 177 s,
       signoff's spec group 56 s of it.
       With the flow fragment, mac8 and the search runs, a fresh-clone run at
       commit c43a97e took 21.9 min: installs 35 s, layouts 10 s, extraction 4 s,
       characterisation 110 s, compare 109 s, blocks 714 s and ``make test`` 333 s.
     - fixed for three cells. The blocks take 11.9 minutes against the 21 that the
       plan's budget now gives them with mac8 (B2).

2 Second review
===============

The cases below came from a reading of the plan. S1 was then run on the extracted
netlists of the two drawn cells at typ_1p20V_25C (``python tools/probes/multi_input.py``,
reports/multi_input.md). S2 and S3 were read from the plan and have not been
simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The all-transition agreement rows (least, average and worst error over all
       transitions, 10 %) cannot be met by a Verilog model that holds single-input
       Liberty delays only. Two inputs falling together can be 30 % faster than every
       single-input arc, and the ``ifnone`` path holds the slowest side state, so the
       least error is about 30 % or more. No release can be cut while the row stands
       in signoff/pending.
     - high
     - The matrix bench characterises multi-input transitions, and the Verilog model
       uses those measured delays when inputs move together. The Liberty arcs stay
       single-input.
     - All-transition agreement rows of the matrix bench at both corners. The probe
       run found the fastest multi-input transition 32 to 40 % below the fastest
       single-input arc on X of maj3_x1 and CO of fa_mirror_x1 (S stays within 10 %).
     - fixed. The characteriser measures every multi-input change in the bench's
       drive, and the model carries them as edge-sensitive paths (M1 to M4). Every
       all-transition row passes at both corners, the largest error 8.59 % (maj3_x1
       worst delay at slow_1p08V_125C). Changes that miss one at a time are listed as
       review:multi_input_transitions
   * - S2
     - When S and CO switch on one edge, the A-to-S and A-to-CO internal power groups
       each hold the whole supply energy, and OpenSTA adds the two output pins, so the
       event counts twice. With equal energies the average power is 1.5 times too
       high.
     - medium
     - The load energy is subtracted, and the remaining energy of each event is
       divided between the S and CO groups so that it counts once.
     - tests/test_power.py: A toggling with B high and CI low, so that every edge
       switches S and CO. OpenSTA's internal and switching energy over one cycle is
       68.0 fJ against 68.1 fJ from VDD in ngspice, and the test fails above 8 %.
     - passing
   * - S3
     - A Verilog model with rise and fall swapped in its slow-corner branch passes the
       pooled single-input rows, because the pooled set of delays is unchanged, and
       signoff's liberty check reads only the typical branch.
     - medium
     - Every single-input transition is compared with the model per output and edge
       at both corners.
     - tests/test_matrix.py, which fails when any such error exceeds 10 %.
     - fixed. Its two listed misses of 10.1 % closed with the seven-by-seven tables
       of W2, and the largest error is now 7.6 %

3 Layout review
===============

The first two layouts depart from the plan in their use of Metal2 inside the cell, in
their device heights, in how the macros pass PCell parameters and in the width goals
that signoff can read. A separate review ran OpenROAD on the committed LEF (pin access
of every cell at the seven offsets between the 0.48 um sites and the 0.42 um Metal2
tracks in all four orientations, and routed 4x4 and 8x8 array multipliers of
fa_mirror_x1) and read the signoff report. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - maj3_x1 as first drawn joined its two A gates with a Metal2 jumper along
       track 2, which covered C's Metal1 and came 0.185 um from any Via1 landing on
       B. OpenROAD reported DRT-0073 (no access point) for B or C on all 28
       placements, and a 4x4 multiplier holding maj3_x1 stopped in detailed_route.
       signoff's drc, lvs, lef and abutment checks pass such a cell.
     - high
     - A's Metal2 rises from each A gate to y = 3.16 um over the PMOS, as in
       fa_mirror_x1.
     - ``make pin-access`` on every built cell (no access failure on 56 placements),
       and tests/test_pin_access.py, where the first LEF (tests/cases/
       maj3_x1_blocked.lef) must fail.
     - fixed
   * - L2
     - fa_mirror_x1's Metal2 leaves about 4.6 of the 22.9 vertical Metal2 tracks over
       the cell free. An 8x8 array at 80 % utilisation still routed with no
       violation, but with 11 % more wire, 31 % more vias and 1394 um of Metal4
       against the same netlist with the cell Metal2 removed.
     - medium
     - None yet. Metal2 inside cells is kept to arches near one side, and con's 6 um
       run at y = 0.68 um is the first candidate to move. The block comparison reports
       wire length and vias beside the kit-only run.
     - reports/block.md gives routed wire length and vias of ripple8 and mul4x4 beside
       their kit-only runs.
     - The wadsum runs need 0.60 to 0.75 of the kit-only wire and 0.54 to 0.61 of its
       vias, because they hold fewer cells. Both routed with no violation. These blocks
       are sparse (about 40 % of the core is cells), so the Metal2 cost at high density is
       only known from the 8x8 array above.
   * - L3
     - Nothing checked that pins can be reached, so the plan's grid rule (two Via1
       positions on the 0.48 um x grid) passed a cell whose input Via1 positions were
       covered by its own Metal2.
     - medium
     - A pin-access check in OpenROAD at every grid offset and orientation stands
       beside the grid rule (doc/cells.rst, section 1).
     - ``make pin-access`` in ``make test``.
     - fixed
   * - L4
     - The locked width goals named CELL.width_um, which signoff does not report to
       goals, so they could never pass. The fault was in the limits file.
     - high
     - The locked file now reads CELL.area_um2 / 3.78 / 0.48, the boundary area over
       the row and the site, with each bound half a site under the kit mapping.
       signoff/wadsum.limits.toml is a copy of it.
     - ``signoff run signoff/wadsum.toml``, lock and goals items (20 and 9 sites).
     - fixed

The review also ran cases that held: fa_mirror_x1 reached every pin on all 28
placements and its arrays routed with no violation at 60 and 80 % utilisation, and
the positional PCell parameters match the kit's nmos and pmos code, with a swapped
width and length caught by the macro's diffusion check.

4 Characterisation review
=========================

The characteriser and the view writers depart from the plan in five ways. Each
conditional group carries the sense of its own side state, as sg13g2_xor2_1 does,
rather than non_unate. The group without ``when`` holds the element-wise maximum of
the side states. No internal power group without ``when`` is written, and none on
input pins. pg_pin groups and a voltage map are written. One ngspice process serves
each cell and corner. A separate review rebuilt the views in its own clone and ran
OpenSTA, Yosys, OpenROAD, Icarus and ngspice on them. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - Each fall was measured right after the same input's rise, and floating stack
       nodes keep that edge's charge for tens of nanoseconds. fa_mirror_x1 CI to S
       fall when A&B read 108.5 ps against 118.9 ps from the settled state (typ,
       20 ps, 1 fF), and 18 grid points of the two cells missed 5 % or 2 ps.
     - medium
     - Every edge is a run of its own, started from the DC operating point of the
       state before it.
     - tests/test_characterise.py compares that fall, and one maj3_x1 rise and fall,
       with a plain ngspice deck from the settled state within 2 % (delay) and 3 %
       (slew).
     - fixed
   * - H2
     - OpenSTA's write_sdf gives the group without ``when`` as an IOPATH without
       COND, and Icarus 13 ignores COND. After annotation of a slow-corner SDF,
       000 to 100 gives S its rise in 470.8 ps against 268.7 ps from the
       ``slow_1p08V_125C`` branch.
     - medium
     - The datasheet states that SDF annotation in Icarus gives every path its
       slowest side state, and that the corner branches hold the conditional delays.
     - tests/test_sdf.py, which annotates a slow-corner SDF from OpenSTA in Icarus.
     - fixed
   * - H3
     - A 25 ps largest step with trtol 0.5 reads output slews long at 0.4 to 1.2 ns
       input slews, by up to 2.8 ps against a 1 ps step with trtol 0.15. That is
       0.44 of the arcs tolerance. Delays move by less than 0.4 ps.
     - low
     - None at first. trtol 0.15 would add about 40 % to the characterisation time,
       and the worst case stays inside the tolerance. Since case W6 the
       characteriser runs with trtol 0.1 and ends each run once its outputs settle.
     - signoff arcs at both corners, and reports/transition_dips.md.
     - superseded by W6
   * - H4
     - The non_unate group without ``when`` pairs its cell_rise with both input
       edges, so OpenSTA without case analysis gives A rise to S rise 298 ps where the
       states of that sense give at most 214 ps.
     - low
     - None. This is the kit's own form for sg13g2_xor2_1, and the pessimism costs a
       path only where the rise and fall arrivals of the input differ.
     - None.
     - accepted
   * - H5
     - sg13g2_xor2_1 has an internal power group without ``when`` for each related
       pin beside its conditional ones, and wadsum writes none.
     - low
     - None. OpenSTA weights each group by the Boolean difference of its input, and
       its power for an edge that switches S and CO agrees with ngspice without one.
     - tests/test_power.py, within 8 % of ngspice.
     - accepted

The review also ran cases that held. A rebuild from source gave lib/ and verilog/
equal to the committed copies. The a_to_s_when fault was caught through its named item
and for its stated reason. OpenSTA counted an edge that switches S and CO once, to
within 1 ppm of the hand sum of the tables. Yosys's abc placed maj3_x1 in mapped
logic, and OpenROAD read the kit's and wadsum's views together without a warning. The
input ramp and thresholds match signoff's own decks.

5 Block review
==============

The block departs from the plan in four ways. The techmap is given in two parts:
``-extra-map`` turns every bit of a $fa or $alu into an adder slot, and
ADDER_MAP_FILE turns the slots into cells after the flow has folded constants and run
extract_fa. The comparator is a chain of maj3_x1 alone, since maji3_x1 is not drawn.
Every wadsum instance is kept under ``dont_touch``, after an early global connection of
its supply pins. CORE_MARGIN is 20 um. A separate review read the block flow and ran
its own synthesis, SAT proofs, simulations and routed runs in a folder of its own. Its
cases are listed below. Section 8 later changed two of these departures. Only the
instances placed by name are kept under ``dont_touch``, and the kit-only runs are the
platform as it ships.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - A slot fed by another slot that folds to a constant kept its cell, because
       the folded output was a gate expression that became a constant only after
       the map. mul4x4 held 12 fa_mirror_x1 and 7 ha_x1, five of them with a pin on a
       tie cell.
     - high
     - A folded slot drives its outputs as plain connections, and every slot is
       mapped again up to 16 times before it becomes a cell, so constants fold down
       the chain. mul4x4 now holds 7 fa_mirror_x1 and 9 ha_x1.
     - tests/test_techmap.py: no wadsum pin is tied in any of 17 RTL cases, and the
       4x4 multiplier maps to 7 full and 9 half adders.
     - fixed
   * - B2
     - Five serial flow runs take about 17 minutes on two threads, against the
       12 minutes that the plan's budget gave the block.
     - high
     - Kit-only runs are stored (U1), so CI routes only the wadsum side. The plan's
       budget now gives the blocks 21 minutes with mac8.
     - .ci/run step ``blocks``, 714 s on two cores at commit c43a97e for six runs
       (R8).
     - fixed
   * - B3
     - The kit-only runs used the platform's own synthesis, a Kogge-Stone adder,
       so the comparison changed the adder structure as well as the cells. It
       flattered mul4x4 by about 8 % in area and 10 % in power.
     - medium
     - The kit-only runs took the same ``-extra-map``, and a kit techmap turned the
       slots into plain gates for ABC. ABC then restructured those gates across the
       slots all the same, so the structure was not kept. The kit-only runs are now
       the platform as it ships, and the report names what ABC and the resizer did
       (section 8).
     - reports/block.md, section 2 and the kit-only paths stage by stage.
     - superseded by U1 to U4
   * - B4
     - The report accepted a wadsum run that placed no wadsum cell, and gave every
       ratio as 1.00.
     - medium
     - The report writer fails on a wadsum run without wadsum cells and on a kit-only
       run with any.
     - tests/test_block_tools.py, both cases.
     - fixed
   * - B5
     - extract_fa pairs inverted inputs into half adders, so a NOR of two inputs
       became ha_x1 on inverters (232.2 um2 against 123.4 um2 of kit gates).
     - low
     - The half adders that extract_fa finds are left to the gate mapper.
     - tests/test_techmap.py: plain XOR, AND and NOR gates map to no wadsum cell.
     - fixed
   * - B6
     - Comparisons in RTL (a < b, signed a >= b) map to full adders whose S is left
       open, 20 sites where maj3_x1 needs 9.
     - low
     - None. The datasheet states that comparators are built from maj3_x1 placed by
       name.
     - None.
     - open, stated in the datasheet
   * - B7
     - The worst path was the path of least slack, which clock skew can pick over
       a longer one (mul4x4 kit-only, product[6] over product[7]).
     - low
     - block/figures.tcl gives the delay of one path to every register, and the
       report writer takes the longest.
     - tests/test_block_tools.py gives three delays in three orders.
     - fixed
   * - B8
     - Registers, port buffers and tie cells dominate the block's cell area, so the
       ratio reads 0.88 where the adder logic alone reads 0.50.
     - low
     - The report adds the cell area without registers.
     - tests/test_block.py sums the LEF areas of the cells that are not registers.
     - fixed
   * - B9
     - Nothing tested constant-one folding, or signed and subtracting adders.
     - low
     - A SAT proof of each mapped netlist against its RTL over 17 cases, among them
       subtraction, signed addition and multiplication, comparisons, constant
       operands, multiply-accumulate and an adder-subtractor.
     - tests/test_techmap.py, which also fails on one adder with S and CO swapped.
     - fixed

During the review, block/figures.tcl was found to leave clock to Q out of the worst
path, because a path's points start at the launching register's Q pin. The path now
starts at that register's clock pin, and tests/test_block.py holds the ripple8 carry
chain to a sum of Liberty delays within 6 %, where the earlier figure read 9 % short.

6 Multi-input model review
==========================

A separate review of how the plan carries multi-input delays in the Verilog model ran
Icarus 13 on small models and the matrix bench on the maj3_x1 and fa_mirror_x1
schematics at the typical corner. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - A replay that keeps the measured input skew switches maj3_x1 on 011 to 000
       through C's single-input arc, 4.5 ps before B crosses, so the model gives
       about 134 ps against 87 ps measured.
     - high
     - The replay applies every input that moves in a transition at the last
       input's crossing, which is also the delay reference.
     - tests/test_matrix.py checks the replay testbench, then the least-delay rows of
       matrix_CELL at both corners.
     - fixed. The least rows pass on all three cells at both corners, within 2.73 %
   * - M2
     - A condition on the final state alone also fires for an input that moves
       against the output (maj3_x1 001 to 110 gives about 91 ps against 156.8 ps).
     - medium
     - Edge-sensitive conditional paths, with the output's own sense.
     - tests/test_views.py, test_input_moving_against_the_output_takes_a_single_input_path:
       001 to 110 takes the faster of A's and B's single-input paths.
     - fixed
   * - M3
     - A writer that swaps rise and fall in the slow branch passes the 10 % per-edge
       test, because rise and fall of balanced cells differ by 0.5 to 3.3 %.
     - medium
     - The writer is tested on a synthetic Liberty whose rise is twice its fall in
       one corner, each number within 1 % of its own entry.
     - tests/test_views.py, test_branches_keep_their_own_numbers for the
       single-input paths and test_edge_paths_keep_their_own_numbers for the edge
       paths, each of which must equal a multi-input entry of its own edge, corner
       and transition within 1 %.
     - fixed
   * - M4
     - An SDF from OpenSTA has no entry for the extra paths, so after annotation at
       the slow corner they keep typical values.
     - low
     - The datasheet states that the multi-input paths hold only without SDF, at the
       two compiled corners, and a test records what annotation gives.
     - tests/test_sdf.py. Icarus drops COND and writes each plain IOPATH onto every
       path of its pin pair, edge paths included, so a multi-input change takes the
       slow single-input delay (maj3_x1 011 to 000: 216.4 ps, against 134.2 ps in the
       slow branch). The finding's "typical values" does not hold in Icarus 13.
     - fixed, datasheet section 4.3

7 Bench review
==============

The benches depart from the plan in three ways. Each transition is given 2 ns and
measured from the one predecessor that the transition order gives it. Power is the
cell's own supply, and the input buffers have a supply of their own, so the kit
comparison can also report the charging of each design's inputs. The comparison has two
kit mappings of the full adder. A separate review read the benches, ran them in its
own clone, and planted small faults in wadsum/matrix.py. Its cases are listed below.
Case V9 was found later, in the same bench with lighter loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The only full-adder mapping was the xor2, and2 and a21o chain, while Yosys
       chooses a21oi, a22oi, inv, nand3 and two nor2 (27 sites). Against that
       mapping fa_mirror_x1's worst delay is 0.90 of the kit's, not 1.10, and its
       power 0.83, not 0.66.
     - medium
     - reports/compare.md gives both mappings, kit_fa and kit_fa_yosys.
     - tests/test_compare.py requires every mapping other than kit_fa to hold the
       cells that Yosys chooses.
     - fixed
   * - V2
     - The comparison dropped the crossing counts, and kit_fa crosses half VDD 46
       times on S and 36 on CO, against 32 from the truth table.
     - medium
     - The report gives crossings against the truth table for every design and names
       the designs that glitch.
     - tests/test_compare.py, and ``make compare``.
     - fixed
   * - V3
     - Power left out the energy that the buffers spend on each design's inputs. With
       it, ha_x1 over kit_ha reads 0.96 where the cell supply alone reads 1.05.
     - medium
     - The buffers have their own supply, and the report gives input drive beyond
       the buffers' own and a power ratio with drive.
     - tests/test_matrix.py: 20 fF on input A adds its C V\ :sup:`2` per rise to
       the drive within 8 % and far less to the cell's own power.
     - fixed
   * - V4
     - None of eight faults planted in wadsum/matrix.py failed a test, among them a
       delay taken from the first input, swapped least and worst figures and a
       settle check removed. No test compared each single-input transition with
       the model.
     - medium
     - Tests on synthetic waves, and the per-transition comparison of review case
       S3.
     - tests/test_matrix.py, with the S3 comparison at both corners from the runs of
       ``make compare``. Run again with the review's eight faults, seven fail a test.
       The eighth drops the check on the direction of the last crossing, which the
       settled-level check already implies.
     - fixed
   * - V5
     - An extracted sg13g2_inv_1 in a mapping replaced the fixture's loads, with only
       a warning from ngspice (7.5 % faster on average).
     - low
     - A redefined subcircuit fails the run, and a mapping holds its extracted kit
       cells inside its own subcircuit.
     - tests/test_bench.py and tests/test_compare.py.
     - fixed
   * - V6
     - The floating stack nodes keep the transition before, so another order of the
       56 transitions moves a single delay by up to 14 % (fa_mirror_x1 S on 111 to
       000 at slow_1p08V_125C) and the worst delay by 2.8 %.
     - low
     - None. The datasheet states that each transition is measured after the one
       predecessor of the order.
     - None.
     - accepted
   * - V7
     - The plan gives 4 to 7 ps between buffered input crossings. The bench sees up
       to 16.8 ps on fa_mirror_x1 at typ_1p20V_25C and 26.3 ps at
       slow_1p08V_125C, and pin slews of 14 to 81 ps against the model's 50 ps.
     - low
     - None yet. The replay applies every moving input at the last crossing (M1),
       and the per-transition misses of S3 are listed with their figures.
     - The S3 comparison in tests/test_matrix.py.
     - fixed. With the seven-by-seven tables of W2 no single-input transition
       misses 10 %
   * - V8
     - The levels bench counted function errors, but the limits file had no row
       for them, so an inverted output with full levels passed the levels rows.
     - low
     - The locked limits now hold CELL_function on levels_CELL.function_errors
       with a maximum of 0 for every cell.
     - signoff spec, rows fa_mirror_x1_function, maj3_x1_function and
       ha_x1_function.
     - fixed
   * - V9
     - S of fa_mirror_x1 crosses half VDD on 000 to 110 with a load lighter than
       the matrix bench's four sg13g2_inv_1 inputs.
     - low
     - None to the circuit. Datasheet section 7 gives the glitch-free and
       lighter loads.
     - None.
     - accepted

The review also ran cases that held. Every output is within 1 % of its rail by
0.94 ns after a transition at slow_1p08V_125C, so 2 ns steps settle. Replaying the
slow-corner crossings through the typical branch gives single-input errors of 32 to
36 %, so a wrong branch fails the agreement rows. Leakage is under 0.5 % of every
power figure. compare.py's own corner header gives the same figures as signoff's.


8 Flow fragment review
======================

The plan's review of the flow fragment, the block pairs and their clocks found the
cases U1 to U4 below. They were fixed in the plan before the fragment was built, and
the table names the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - CI could not route two MAC runs and the blocks in 60 minutes on two cores.
     - high
     - Kit-only runs are stored in block/reference/ by ``make kit-reference`` with a
       digest of every input, the flow, its platform and the tools' programs, and CI
       routes only the wadsum side.
     - tests/test_reference.py checks the stored digests and changes one input at a
       time. The .ci/run step ``blocks`` prints its time.
     - fixed
   * - U2
     - Area-mode pairs cannot meet the kit-only run's clock, so their rows would stay
       open for good.
     - medium
     - An area-mode pair runs at the wadsum run's minimum period plus 10 % and is
       judged on cell area and power.
     - tests/test_block_tools.py, the clock rule on both kinds of pair.
     - fixed
   * - U3
     - mac8 through the fragment with x1 cells misses the kit-only clock.
     - medium
     - mac8 stands in signoff/pending with its figures until the x2 drives.
     - reports/block.md, section 2, and tests/test_block.py, which fails unless
       every missed pair has a pending row.
     - open, listed as block:mac8
   * - U4
     - The plan described only the SWAP_ARITH_OPERATORS path.
     - medium
     - README.md describes both paths. mac8 runs on the platform defaults.
     - tests/test_fragment.py synthesises a multiplier on both paths.
     - fixed

One fresh review then read the built fragment, block flow, report and reference
code, and ran them on copies in a folder of its own. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - ``make block-report`` stopped because a kit-only count of resized cells was
       zero, so no ratio could be given.
     - high
     - Counts, slack and buffer area get no ratio.
     - ``make block-report`` in .ci/run.
     - fixed
   * - F2
     - The buffer-area test found no buffer cell, because the kit's Liberty writes
       ``direction : "input"``.
     - high
     - The test reads the quoted form.
     - tests/test_block.py, 105 buffers on mac8.
     - fixed
   * - F3
     - The figures script now reads the synthesised netlist first, so a test that
       expected the missing database failed on the netlist.
     - high
     - One test for each missing file.
     - tests/test_block.py.
     - fixed
   * - F4
     - The pending-row test read a report of the old form, and mac8 had no pending
       row.
     - high
     - The committed report is rebuilt, and block:mac8 is listed.
     - tests/test_block.py.
     - fixed
   * - F5
     - The clock rule compared the clock only with a period typed in config.mk. mac8's
       kit-only run at 4.10 ns gave 3.7597 ns, so the rule gave 4.14 ns.
     - medium
     - A run at a clock it meets only bounds its minimum period from above, and the
       kit-only mac8 gave 3.7194, 3.7597 and 3.7945 ns at 4.0, 4.10 and 4.14 ns, so
       no clock could be its own reference. Each pair now has a search run of the
       setting side at a tighter clock (BLOCK_SEARCH_NS in config.mk), which must
       miss it and whose path of least slack must run from register to register.
       The report fails unless the pair's clock in clock.mk is that run's minimum
       period plus 10 %, rounded up to 10 ps. Kit-only search runs are stored with
       a digest that leaves clock.mk out.
     - tests/test_block_tools.py, periods just inside and past the rounding step,
       each run as the setter in turn, and a search run that meets its clock.
     - fixed
   * - F6
     - A kit-only run was not made again when the flow or the tools changed, and the
       digest was taken when the figures were stored, so old figures got a fresh
       digest.
     - medium
     - Each kit-only run depends on a stamp that is rewritten when the digest
       changes, keeps the digest it started from, and is stored only if that digest
       is still current.
     - tests/test_reference.py, a run on older inputs is refused.
     - fixed
   * - F7
     - ``openroad -version`` names only the release, and the ABC binary and Yosys's
       data folder were not hashed.
     - medium
     - The digest holds the openroad.bin, yosys.bin and yosys-abc programs and the
       data folder. The block part of the root Makefile (two threads) stays out, because
       a run on one thread gave the same figures line for line.
     - tests/test_reference.py.
     - fixed
   * - F8
     - Resized cells were undercounted, because register names are escaped in the
       database (mac8 gave 4, against 10).
     - low
     - Names are escaped before the look-up, and cells no longer found are counted as
       removed.
     - block/figures.tcl gave 10 on the mac8 wadsum run at 4.10 ns, the review's
       own count.
     - fixed
   * - F9
     - The fragment replaced a design's own ADDER_MAP_FILE, and in the area mode its
       SYNTH_OPERATIONS_ARGS, without a message.
     - low
     - The fragment stops and names the setting.
     - tests/test_fragment.py.
     - fixed
   * - F10
     - The area mode with SYNTH_WRAPPED_OPERATORS had no effect.
     - low
     - The fragment stops, as with SWAP_ARITH_OPERATORS.
     - tests/test_fragment.py.
     - fixed
   * - F11
     - The plan gives 3.0 ns against 2.68 ns for a first MAC. This project's mac8 is
       a different design and gives other figures.
     - low
     - None here. The plan is outside the project, and the figures of mac8 are in
       reports/block.md.
     - None.
     - closed. The plan's Section 8 now quotes mac8's own figures, 4.099 ns through
       the fragment against 3.573 ns kit-only

The review also ran cases that held. The fragment keeps a design's own
ADDITIONAL_LEFS and ADDITIONAL_GDS, and works with SYNTH_HIERARCHICAL. The buffer
figures equal the signal buffers of 6_final.v on all six runs. On mac8 the path of
least slack runs from register to register, and input, output and hold paths keep
slack. The datapath run put dont_touch on its 8 named instances.

A second fresh review then read how the clocks are set and checked, and routed
ripple8's wadsum search run again at three clocks. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The clock followed the chosen search clock. ripple8's wadsum search reached
       1.7344, 1.7313 and 1.7232 ns at 1.20, 1.40 and 1.50 ns, so 1.91 and 1.90 ns
       both passed. The plan's Section 8 does not say how the minimum period is
       found.
     - medium
     - A search clock must be at least 15 % under the period its run reaches, which
       rules out 1.50 ns for ripple8. The rule is written in the datasheet and the
       report. The plan is outside the project and stays as it is.
     - tests/test_block_tools.py, search clocks just inside and past 15 %.
     - fixed. The plan's Section 8 now states the rule
   * - G2
     - Each clock holds only while its search result stays within 2 to 7 ps, so a
       change in the cells' timing moves an area-mode clock by a step, and the
       kit-only runs of that pair then need routing again.
     - low
     - None. An area-mode clock is meant to follow the wadsum cells. The report
       names the new clock and ``make kit-reference``, and the digest test then
       fails until the kit-only runs are stored again.
     - tests/test_block_tools.py, the clock just past each rounding step.
     - accepted
   * - G3
     - A stored minimum period that contradicts its own clock and slack was read as
       written.
     - low
     - The report fails unless the minimum period is the clock period less the
       least slack, to within the rounding of the figures.
     - tests/test_block_tools.py, 0.1 ps inside and past in both senses.
     - fixed
   * - G4
     - Nothing recorded the clock that synthesis gave ABC, so a run synthesised at
       one clock and timed at another would pass.
     - low
     - block/figures.tcl writes abc_clock_ps from the run's clock_period.txt, and the
       report fails unless it is the timed clock.
     - tests/test_block_tools.py, and tests/test_block.py against the synthesis
       log's ``abc -D``.
     - fixed

The review also ran cases that held. Every stage of the three search runs used the
search clock, in every written SDC, in ABC's ``-D`` and in global routing. The flow
reads neither BLOCK_CLOCK_NS nor BLOCK_CLOCK_RUN outside the project's own SDC.
ripple8's wadsum search run, routed again, gave the same figures line for line. The
stamps routed mac8_kit again, and not mac8_kit_search, when clock.mk changed.

A clean clone of main then failed CI on another machine of the same kind. The case is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K1
     - All four stored kit-only references read as stale on a fresh machine, although
       no input had changed. The digest covered Yosys's plugins/ (eqy, ghdl, slang)
       and the openroad and yosys wrappers on PATH, which the machine writes when it
       starts, and it stored one total, so the changed part could not be named.
     - high
     - The digest leaves out the data folder's plugins/, which the flow never loads,
       and hashes the binaries that the wrappers start in place of the wrappers. A
       digest of each component (block inputs, flow files, programs, Yosys data,
       tool versions) is stored beside the total, and a stale reference names the
       components that changed.
     - tests/test_reference.py on a small data folder, where a changed plugin leaves
       the digest alone and a changed techmap file changes the Yosys data digest
       only, and the stale message names each changed component. The references
       were stored again by ``make kit-reference``.
     - fixed


The issue "Gate-level simulation: outputs stuck at X from time zero, and block power
from simulated activity" reported two more cases, seen on a routed 16x16
multiply-accumulate that the project did not write. Its figures below are the
issue's. They are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K2
     - verilog/wadsum.v computed an output only when an input changed after time
       zero, so a cell whose inputs never changed held X for the whole simulation.
       The upper accumulator bits of a routed 16x16 multiply-accumulate with 220
       fa_mirror_x1 ended at X, while its kit-only netlist agreed with the RTL.
     - high
     - An initial block computes every output once at time zero, after a ``#0`` step,
       beside the block that follows each input change. It stands inside ```ifndef
       SYNTHESIS`` and ```ifndef YOSYS``, since Yosys rejects a computed initial value
       and reads the model in the equivalence proofs.
       Every routed block is simulated against its RTL (wadsum.gatesim), and a
       mismatch or an unknown register fails the run.
     - tests/test_views.py sets every input state of every cell four ways at time
       zero, and a copy of the old model leaves the held ones at X.
       tests/test_gatesim.py plants a carry fault in a copy of the model
       (tests/faults/gatesim_carry.patch), which the comparison must see. ``make
       blocks`` simulates every routed run for 2000 cycles.
     - fixed
   * - K3
     - Block power came from OpenSTA with every input at activity 0.5, carried through
       the gates without simulation. Through chains of full adders and XOR gates
       that estimate strays far from simulated activity. On the same
       multiply-accumulate it gave the wadsum run 1.10 times the kit-only power,
       against 0.79 from the activity of a 2000-cycle simulation.
     - medium
     - Each routed run's power is read with the activity of its gate-level
       simulation (``read_vcd``) and its final SPEF, and that figure sets the pairs'
       power ratio and the area mode's power test. The propagated figure stays
       beside it for reference.
     - tests/test_block.py against OpenSTA's text report, tests/test_activity_power.py
       against ngspice on fa_mirror_x1, and tests/test_block_tools.py with the two
       estimates pointing opposite ways.
     - fixed

9 Views review
==============

The views were read as a library user would read them, in OpenSTA, Yosys, OpenROAD
and Icarus and side by side with sg13g2_stdcell, and a random draw of 15 faults was
made in the measurement and view code (a score, not a gate, seed 20261220). The cases
below were found and fixed together.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - The LEF had no antenna data, so OpenROAD's antenna check and repair could not
       see the wadsum pins.
     - high
     - Each input carries ANTENNAGATEAREA and each output ANTENNADIFFAREA, on every
       port layer, measured on the drawn layout (doc/cells.rst).
     - tests/test_lef.py, hand sums from the CDL and the drawn diffusion, the kit's
       sg13g2_xor2_1 reproduced, and pins that reach no gate or diffusion.
       block/antennas.tcl on the routed datapath, in reports/block.md.
     - fixed
   * - W2
     - Tables ended at 1.2 ns and 0.06 pF, so OpenSTA flagged 0.2 pF on S of
       fa_mirror_x1, a load that a kit x1 cell may drive, and the resizer would
       buffer it.
     - high
     - The tables use the kit's seven-by-seven indices, with loads scaled by drive
       above the first. max_capacitance is the last load and max_transition
       2.5074 ns.
     - tests/test_library.py, 0.2 and 0.3 pF legal and 0.31 pF and 2.51 ns flagged at
       both corners.
     - fixed
   * - W3
     - No cell_footprint or in_place_swap_mode, while the platform sets
       MATCH_CELL_FOOTPRINT, so the resizer could not swap an x1 for an x2.
     - high
     - One footprint per function (fa, ha, maj3) and
       ``in_place_swap_mode : match_footprint``. One template pair per drive.
     - tests/test_views.py, an x2 cell gets its own template; tests/test_library.py.
     - fixed
   * - W4
     - Internal power had no group without ``when``, so a tool without state
       information read zero.
     - medium
     - One group per related pin beside the conditional groups, holding their mean.
     - tests/test_views.py, the mean with unequal tables in both orders;
       tests/test_power.py, OpenSTA on the groups without ``when`` alone against
       ngspice under all four side states (75.6 against 75.5 fJ per cycle).
     - fixed
   * - W5
     - The library header lacked the kit's defaults.
     - low
     - The header carries the kit's ten defaults. The wire-load tables are left out,
       because the flow times placed nets.
     - tests/test_library.py reads both headers side by side at both corners.
     - fixed
   * - W6
     - Output transition stepped down as input slew rose, in every arc of every cell
       at both corners (526 entries of the five-by-five tables, up to 0.41 %), where
       the kit's typical Liberty has none in 50,078.
     - low
     - Partly step control. At the typical corner the steps down of more than 0.1 %
       fall from 102 to 56 with trtol 0.1, and a 2 ps step leaves 46, which are
       therefore not step control. They stay as measured and the datasheet names
       where they lie. No data is smoothed.
     - reports/transition_dips.md, written by tools/probes/transition_dips.py.
     - fixed, with the physical steps stated in the datasheet
   * - W7
     - A mutant starting the input ramp before time zero moved delays by up to 78 %
       at 1.2 ns slew, and only one test point saw it.
     - medium
     - None needed in the product.
     - tests/test_characterise.py, every PWL time at zero or later and increasing,
       the quiet lead and the 50 % point at the stated time; tests/test_library.py,
       every delay table rising with input slew.
     - fixed
   * - W8
     - A mutant swapping the cell and corner arguments of ``matrix.run`` in
       compare.simulate crashed ``make compare`` with no test failing.
     - low
     - None needed in the product.
     - tests/test_compare.py, compare.simulate against a stub of matrix.run.
     - fixed
   * - W9
     - A mutant swapping the header and rows of the inputs table garbled
       reports/compare.md with no test failing.
     - low
     - None needed in the product.
     - tests/test_compare.py reads the table's header and a row.
     - fixed
   * - W10
     - A mutant reversing "(cell_rise and cell_fall)" in the Verilog header gave the
       pairs in the wrong order with no test failing.
     - low
     - None needed in the product.
     - tests/test_views.py, the header's order against the delays of one path whose
       rise and fall differ.
     - fixed
   * - W11
     - Seven-by-seven tables with a window that grows with slew and load took about
       3.6 times as long as five-by-five.
     - medium
     - Each run ends once its outputs are within 0.5 % of their rails, and the
       largest step grows with a long window. The tail that stack nodes draw after
       that is not counted in the internal energy, and a test bounds it.
     - CI step times on two cores; tests/test_characterise.py,
       test_energy_tail_after_the_stop.
     - fixed for three cells; the ten-cell forecast is listed in signoff/pending
   * - W12
     - With the new views, the wadsum run of mac8 stopped in the flow's incremental
       global route after repair_timing had removed buffers (GRT-0116, 65524 tracks
       of Metal4 overflow at 4 % use). A full global route of the same placement had
       no overflow. The step failed again with pin swapping off, and passed with
       buffer removal off.
     - high
     - block/mac8/config.mk sets SKIP_BUFFER_REMOVAL for both runs of the pair, and
       the kit-only runs of mac8 were routed and stored again. README.md tells users
       of the fragment.
     - mac8_wadsum in CI, and the stored mac8 kit-only runs.
     - worked round, the OpenROAD fault listed in signoff/pending

A second random draw of 15 faults in the same code (seed 20261221, a score and not a
gate) left the three weaknesses below. Each new or tightened test was run against its
fault on a copy and failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W13
     - The characteriser's message could give the count of leakage states as the
       count of arcs written, and no test read it.
     - low
     - A test of the message.
     - tests/test_characterise.py, test_command_line_counts_the_arcs_written, with
       more arcs than leakage states and fewer.
     - fixed
   * - W14
     - Rules of the matrix table one character short passed every test. Docutils
       then reports a malformed table, and the matrix drops out of the datasheet.
     - low
     - A test that every cell fits under its rule and that each rule is no wider
       than its widest cell.
     - tests/test_compare.py, test_matrix_rules_are_as_wide_as_their_columns.
     - fixed
   * - W15
     - pytest.approx adds an absolute tolerance of 1e-12, more than the charges under
       test (about 1e-13 C), so a charge halved by a window that starts too early
       passed both charge tests.
     - medium
     - Every approx in tests/ on a value under about 1e-9 takes a relative tolerance
       and no absolute one, so a factor of 2 fails.
     - tests/test_characterise.py, test_charge_less_standing_current and
       test_standing_current_is_taken_before_the_edge, and the tightened checks in
       tests/test_matrix.py and tests/test_power.py.
     - fixed


10 Multi-input paths review
===========================

The multi-input paths depart from the plan in three ways. The characteriser measures
multi-input changes in the matrix bench's drive, because with ideal ramps at the
model's 0.05 ns slew they read 12 to 17 % slower than the bench. The outputs of the
model take their level one ``#0`` step after the inputs, because Icarus otherwise
chose paths on a partly updated input state. Each path delay is one of its own
transitions' delays, fitted to the least squared relative error. A separate review
read the change, ran Icarus and ngspice cases in its own copy, and planted bugs in the
fit, the emulation of Icarus, the attribute writer and the multi-input runs. Its cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - N1
     - S of fa_mirror_x1 is 35 to 45 % fast on the six changes that move all three
       inputs into a mixed state and 24 to 36 % slow on 000 to 111 and back, while
       the pooled rows pass. A path can only shorten a delay, and S has none.
     - high
     - None that a final-state condition can give. Conditions on the state before
       the change would need registers in the model, and SDF could not carry them.
       The misses are stated in the datasheet and listed.
     - tests/test_matrix.py, test_every_transition_within_limit over multi-input
       changes (strict xfail).
     - listed as review:multi_input_transitions
   * - N2
     - maj3_x1 100 to 011 reads 16.3 % slow at typ_1p20V_25C, because the input that
       moves with the output can switch it alone in the final state, so no path is
       allowed.
     - medium
     - As N1.
     - As N1.
     - listed as review:multi_input_transitions
   * - N3
     - No test had a negative-unate or binate cell. With the sense check planted to
       return '+', a synthetic maji3_x1 got paths whose input moves against the
       output, and every test passed.
     - medium
     - Synthetic maji3_x1 and xor3_x1 libraries through the writer and Icarus.
     - tests/test_views.py, test_negative_and_binate_cells_match_the_fit, which
       fails with that bug planted.
     - fixed
   * - N4
     - A blocking and a non-blocking change at one instant take a single-input
       path (maj3_x1 011 to 000: 150.8 ps against 84.9 ps).
     - low
     - The datasheet states that the inputs must change in one scheduling region.
     - tests/test_views.py,
       test_inputs_in_two_scheduling_regions_take_a_single_input_path.
     - fixed
   * - N5
     - The multi-input runs were compared with a second simulation only at
       typ_1p20V_25C, so a slow deck with the typical models (20 % fast) passed.
     - medium
     - A second simulation per output edge of each cell, at both corners, and a test
       of the deck's drive, loads and corner.
     - tests/test_characterise.py, test_multi_input_delay_against_second_simulation
       (nine changes, within 2 %) and test_together_deck_has_the_benchs_drive.
     - fixed
   * - N6
     - Written attributes scaled by 1.5, or with their last entry dropped, passed
       every test, and the writer did not check that every change was listed.
     - low
     - A test of the attributes against the characterisation record, and the
       Verilog writer fails on a change of two or more inputs that switches an
       output and is not listed.
     - tests/test_views.py, test_multi_input_delays_as_attributes and
       test_unlisted_multi_input_change_fails.
     - fixed
   * - N7
     - The Makefile's 0.0115 pF for single-input delays and the bench's four
       sg13g2_inv_1 loads are set apart, and nothing compares them.
     - low
     - None. The model's header states the single-input point and the multi-input
       drive side by side.
     - None.
     - accepted
   * - N8
     - The datasheet, pending list and this review had not been brought up to date,
       and M4 claimed typical values after annotation where Icarus gives the slow
       single-input delays.
     - low
     - Updated, M4 with the recorded result.
     - doc/datasheet.rst section 4.3, signoff/pending.
     - fixed
   * - N9
     - The fit reads ``when`` and the model writes ``sdf_cond``, and nothing checked
       that they state the same levels.
     - low
     - The writer fails where they differ.
     - tests/test_views.py, test_sdf_cond_apart_from_when_fails.
     - fixed

The review also ran cases that held. The emulation of Icarus agrees with vvp's path
choice, and the built model's replay agrees with it on every transition in both input
orders. Edge paths never fired on a single-input change. Tied inputs settle at time
zero, an 8-bit ripple adder of the model gave no error over 2,000 random vectors with
and without ``-gspecify``, and Yosys reads the model to plain logic. The multi-input
runs agree with the matrix bench within 4.1 % over all 50 switches at both corners,
and their time step changes no delay by more than 0.02 ps. A brute-force search of the
fit costs 0.5 to 2 % less and moves no worst error. Nine planted bugs in the
emulation, the fit, the sense check, the path edges, the attribute writer and the
delay measurement each failed at least one test.



11 Next-release review
======================

The next release (a 4:2 compressor, carry-select cells, x4 drives, a side-state screen
for the compressor's arcs and a budget for fourteen cells) was searched for failing
cases before any of it was built. The search read the kit's CDL and Liberty and the
flow's synth.tcl, and ran Yosys 0.69 on a small multiplier. Its findings carry the
letter X here because section 7 already uses V. They are V1 to V7 of the wadsum plan
review, Section 6, in the same order. No part of the next release is built yet, so no
test or run covers them, and each part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X1
     - An inverting carry-select mux of two tristate inverters is not one stage from
       its select. With A0 = 1 and A1 = 0, a rising S raises Y only through the pMOS
       gated by S inverted, so that edge waits for the select inverter, as in the
       kit's nor2b_1 and a21oi_1. A 16-bit adder of four 4-bit blocks gains three
       inverter delays on its carry path.
     - high
     - The carry-select cell is chosen by a study that builds a 16-bit carry-select
       adder of extracted cells with an inverting mux, a mux taking both select
       polarities from a dual-rail carry, and a cell that merges the sum XOR with the
       select, against the kit's mux2_1. The winner is drawn.
     - The study's report and the chosen cell's matrix bench.
     - not built yet
   * - X2
     - An inverting chain does not alternate. The second block receives the inverted
       carry and passes it on inverted, so every later block sees an inverted carry.
       An unswapped second block adds 0x0FFF and 0x0001 wrongly (c12 = 0), and every
       muxed sum is inverted.
     - high
     - Every block after the first swaps its data inputs, the sums are complemented,
       and the study counts that cost.
     - An exhaustive 16-bit check of the study's adder in Icarus, then the
       carry-select block.
     - not built yet
   * - X3
     - A carry-select cell at x4 cannot meet 12.5 sites at the drive of inv_4. The
       kit's einvn_4 takes 13 sites for one tristate stage, so two stages and a
       select inverter need about 20 to 24 sites, above the 15-site kit mapping.
     - high
     - The carry-select rows and goals are left out of the locked limits file until
       the study has chosen the cell, and its x4 form is sized from a column count.
     - The locked rows, added with the chosen cell.
     - not built yet. The locked file holds no carry-select row
   * - X4
     - The budget did not add up. A third off 35 minutes of CPU leaves 23.3,
       cmp42_x1 adds 8 and the other cells about 2.5, so characterisation alone
       takes about 17 minutes on two cores, and CI passes 60 minutes before signoff's
       own growth (the cmp42_x1 matrix simulates 1986 ns per corner against 114 ns
       for a full adder).
     - high
     - The CI budget is rebuilt from two-core step times with the levers that pay for
       the new cells, and a cell is added only where the measured budget has room. A
       cell that does not fit stands in signoff/pending with its figures.
     - Step times printed by every CI run.
     - not built yet. The levers are listed in signoff/pending
   * - X5
     - A side-state screen that splits a group on every change of its slowest state
       undoes itself. States 0000 and 0110 of A to S pass the same stages and differ
       only by solver noise, so their order flips between points and the group is
       split, which leaves cmp42_x1 at 7840 runs per corner plus the screen. Even
       perfect merging leaves the 21 groups that the senses force, 2648 runs per
       corner.
     - high
     - One group per input, output and sense (21 groups), the full table of the
       slowest state, a split only where another state is slower by more than 2 %,
       and a budget taken from the 21-group floor at the cell's own measured run time.
     - The screen's check on fa_mirror_x1 against its full per-state tables.
     - not built yet
   * - X6
     - The planted screen fault could pass. A group of 100, 97 and 94 ps whose first
       state is the slowest still gets the right table from "the first state".
     - low
     - The fault runs the table of the fastest state, and it is listed as not
       catchable if no group's states differ by more than 5 % and 2 ps at signoff's
       grid point.
     - The [[fault]] entry, added with the screen.
     - not built yet
   * - X7
     - The pairing of full adders into compressors finds no pairs. maccmap on a 4x4
       $macc gives two 8-bit $fa cells, and ``extract`` with two chained one-bit $fa
       finds none.
     - low
     - The split into one-bit slots comes first, or the area mode maps $mul itself
       under ``-noalumacc``.
     - A techmap test that counts cmp42_x1 in mul4x4.
     - not built yet

The same search found the following sound: the switch counts (512 of 992 transitions
for each of S, CO and CY of the compressor, 32 of 56 for a mux), the compressor's
function, 7840 runs per corner for its arcs written in full, the kit mappings of 10
and 15 sites, the absence of an inverting mux from the kit, and the order of the flow
(``-extra-map``, then extract_fa and ADDER_MAP_FILE back to back).


12 Gate-level simulation review
===============================

The gate-level simulation of the blocks and the power from its activity were read by a
reviewer who had not written them, who ran each case below in Icarus 13, OpenSTA and
Yosys on the routed netlists and on small netlists written for the purpose. The cases
below were fixed before the first release of the simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Y1
     - With a random clear on half of the cycles, mac8's accumulator stays under 2^16,
       so acc[17] to acc[19] always equal acc[16]. A routed netlist that loads acc[19]
       from acc[18]'s next value passed with no mismatch.
     - high
     - 1000 cycles with the inputs held in runs of 50 come before the random cycles.
       A run fails unless every register takes both levels and no two registers hold
       the same level on every compared cycle.
     - tests/test_gatesim.py loads acc[19] of the routed mac8 from acc[18]'s data and
       must see mismatches. Unit cases give registers that stay still or move together.
     - fixed
   * - Y2
     - The RTL's placed cells were renamed to their golden models only where the cell
       name began a line. ``(* keep *) maj3_x1 stage (...)`` on one line kept the
       model under test on both sides, and a maj3_x1 fault passed.
     - medium
     - Every whole-word use of a library cell name in the RTL copy is renamed.
     - tests/test_gatesim.py on a placed cell after an attribute and before ``#(``.
     - fixed
   * - Y3
     - Registers were compared in the time step of the falling edge, before a register
       of that edge updated, so a register moved to the rising edge passed.
     - medium
     - Registers and outputs are compared a quarter period after each edge, and
       inputs change a quarter period before the rising edge.
     - tests/test_gatesim.py, a falling-edge register clocked on the rising edge.
     - fixed
   * - Y4
     - A register that an asynchronous set loads with 1 is built from a reset-only kit
       cell holding its complement (``$_DFF_PN1_``), and a correct netlist failed.
     - medium
     - Such a register on a cell without SET_B is compared through its complement.
     - tests/test_gatesim.py on tests/cases/gatesim/registers_netlist.v.
     - fixed
   * - Y5
     - A register inside a generate block (``stage[0].r$_DFF_P_``) was rejected as not
       naming its RTL register.
     - low
     - Generate-block and instance segments are taken into the RTL path.
     - the same case.
     - fixed
   * - Y6
     - Without delays a register whose clock came three buffers after another's took
       that one's new value in the same edge. Every routed block had its flip-flops
       at one clock depth, so no run showed it.
     - low
     - The testbench compiles a copy of the kit's model with 10 ps on every flip-flop
       output.
     - tests/test_gatesim.py, where the same netlist fails without the copy.
     - fixed
   * - Y7
     - ``read_verilog -nosynthesis`` stopped on the time-zero block of
       verilog/wadsum.v.
     - low
     - The block also stands inside ```ifndef YOSYS``.
     - tests/test_views.py reads the built model in Yosys with and without
       ``-nosynthesis``.
     - fixed

The review also ran cases that held. Inputs set at time zero in seven ways gave the
right outputs in Icarus 13 and in Verilator 5.046. Timescales of 10 fs and 1 ps were
read at the right rate by ``read_vcd``. Bus registers, a register in a submodule and two
registers merged by synthesis mapped to the right RTL bits. In every block the cells of
each type reach every input state between them. Both runs of each pair take the same
stimulus. With delays from an SDF written by OpenSTA, the power ratios of ripple8 and
mul4x4 were 0.927 and 0.743 against 0.937 and 0.83 without delays, so neither area-mode
result changes. That timed run of mac8 did not give a usable result.

13 Three-block adder review
===========================

The circuits of fa_cd1_x1 and fa_ab1_x1 were read by a reviewer who had not written
them, against architecture Sections 2 and 3 and finding R6. The reviewer ran the first
schematics in a transient bench of its own that follows the matrix bench, at tt and ss,
and a DC run of the restoring fault. Case T9 was found later, in signoff's matrix bench
on the first layout of fa_ab1_x1, and T10 in signoff's routed check of the datapath.
The table below gives the cases and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The carry passed the NOR2 or NAND2 output of block 1 while H was low. That
       output moves one gate before H, so a single change of A or B from 000 or 111
       switched CO twice, 36 times for fa_cd1_x1 and 40 for fa_ab1_x1 over the matrix
       bench's transitions where the truth table gives 32.
     - high
     - While H is low, series devices of A and B pull the carry node to the rails.
       They turn off as soon as A and B differ, and the node holds until H moves the
       transmission gate.
     - matrix_CELL's co_switches rows at both corners, and the forms
       cd1_carry_from_nor and ab1_carry_from_nab of reports/three_block_forms.md.
     - fixed. Both cells switch 32 times on CO at both corners after extraction
   * - T2
     - The sum select took CI itself and cin, which move before H does, because H
       comes two gates after A or B. When A or B changed with CI, S of fa_ab1_x1
       switched 36 times against 32, and S of fa_cd1_x1 moved by 47 % of VDD.
     - high
     - The select takes cid, two inverters after CI, in place of CI. In fa_ab1_x1 it
       also takes cie, three inverters after CI, in place of cin (T9).
     - matrix_CELL's s_switches rows at both corners, and the forms
       cd1_select_on_ci_cin and ab1_select_on_ci_cin.
     - fixed. Both cells switch 32 times on S at both corners after extraction
   * - T3
     - The plan asks for a keeper where a node sits a threshold below a rail. At the
       slow corner a keeper fed back from S acts only after the S inverter has
       switched from the degraded level, and S did not settle within a 2 ns step.
     - medium
     - fa_cd1_x1 restores its sum with a cross-coupled pMOS pair on the pass node and
       its complement. doc/cells.rst section 5 gives the reason, and the run is kept
       as the form cd1_keeper.
     - reports/three_block_forms.md.
     - fixed
   * - T4
     - Architecture Section 3 says that in fa_cd1_x1 the node before each restoring
       stage is a single-polarity pass node. Both cells share the first block-3
       circuit, whose carry node follows a transmission gate and series devices
       from the rails.
     - low
     - doc/cells.rst section 5 states that only the sum of fa_cd1_x1 has
       single-polarity pass nodes. The plan's sentence holds for S.
     - reading of doc/cells.rst.
     - fixed in the documentation, the plan's text is not in this repository
   * - T5
     - The restoring fault must take out the cross-coupled pair and the complement
       pass pair as well as the S inverter, because the pair restores the node by
       itself.
     - medium
     - The patch takes out the S inverter, the pair and the complement pass pair, and
       swaps h and hn on the remaining pass pair, so that S is the nMOS pass node.
     - the fault fa_cd1_x1_restore, which must fail fa_cd1_x1_high. A schematic DC
       run gave 0.911 V (84.3 % of VDD) with no function error at slow_1p08V_125C.
     - fixed. The fault's run reads 84.35 % at slow_1p08V_125C and 84.07 % at
       typ_1p20V_25C with no function error
   * - T6
     - The sizing study's drawn widths could differ from the CDL, so its drawn row
       would describe another cell.
     - medium
     - A test builds each cell's drawn variant and compares every width with the
       CDL.
     - tests/test_tools.py, test_sizing_drawn_widths_are_the_schematic.
     - fixed
   * - T7
     - The first text of doc/cells.rst gave circuit details that the paper's text
       does not hold.
     - low
     - doc/cells.rst takes only the equations and the names from the paper.
     - reading of doc/cells.rst.
     - fixed
   * - T8
     - In fa_cd1_x1 the pass node is pulled low through a pass device and two series
       devices against a 0.30 um pMOS of the cross-coupled pair.
     - low
     - None needed. Every step settled in the reviewer's runs at tt, ss and sf.
     - the matrix and levels benches at both corners on the extracted cell.
     - held. Every step settled in the matrix and levels benches on both extracted
       cells at both corners
   * - T9
     - With the select on cid and cin, S of the first 30-device layout of fa_ab1_x1
       switched 34 times at slow_1p08V_125C (``signoff sim signoff/wadsum.toml
       matrix_fa_ab1_x1``), moving by 50 % of VDD on 100 to 111 and 010 to 111. cin,
       one inverter after CI, turned on MPT1 while h still held its old level. The
       schematic moved by 16 to 18 % only, so the wiring of h made the difference.
     - high
     - In fa_ab1_x1 a third inverter gives cie, and the select takes cid and cie, so
       neither polarity moves before two inverters after CI.
     - matrix_CELL's s_switches rows at both corners on the extracted cells, and the
       form ab1_select_on_cid_cin.
     - fixed in fa_ab1_x1. fa_cd1_x1 keeps cid and cin, because its extracted cell
       switches 32 times on S at both corners and an nMOS passes an early high slowly
   * - T10
     - In the routed datapath, CI of a fa_cd1_x1 was shorted to VDD (signoff's routed
       LVS). Where a power strap crosses a row, the platform's PDN lands a Via1 array
       on each rail, with Metal2 0.145 um either side of the rail centre. The CI
       strip and the hn lane of fa_cd1_x1 reach y = 3.665 um, its con lane comes
       down to 0.105 um, and the hn hop of fa_ab1_x1 to 0.225 um. No cell check
       looked at Metal2 near the rails, and the cell checks of signoff passed.
     - high
     - Cell Metal2 lies between y = 0.355 and 3.425 um, 0.21 um (M2.b) clear of the
       landings. fa_cd1_x1 moves its CI strip and hn lane to y = 3.32 um and takes
       con across in Metal3, fa_ab1_x1 takes hn across the cie column in Metal3, and
       the LEF writes Metal3 as OBS.
     - wadsum/rowcheck.py on every built cell (``make check-row``), with the cases
       just past each band in tests/test_row.py, and signoff's routed check.
     - fixed. Every built cell passes, and the routed datapath passes signoff's LVS

The reviewer also checked every input vector of both networks by reasoning and found
the function right, and a DC run at tt and ss gave full rail levels on every vector.
