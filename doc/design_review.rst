==============================
identicalvoter design review
==============================

1. Design
=========

identicalvoter is a library of triplicated flip-flops, majority voters and transient filters for the IHP SG13G2 process, generated in Python from the transistor netlist of each cell. This document keeps the findings against its plan, the fix taken for each and the test or run that covers it. The project now holds the row template, the cell generator and the cells idv_mai3_1, idv_maj3_1, idv_tfilt_s_1 and idv_dfftmr_1, and the shuttle block, so some findings are not covered yet. Each part that covers one stays open in the pending list until it is built.

2. Findings against the plan
============================

The findings of the Design review of the architecture, section 1, are listed below. The state column says whether the covering test or run exists in the project now.

=========  ========================================  ========  ==========================================  ==================================  ========================
finding    failing case                              severity  fix or reason for none                      covered by                          state
=========  ========================================  ========  ==========================================  ==================================  ========================
R1         The characterisation and upset searches   serious   Runs and core-minutes are counted for each  The wall time of every step,        partly: the step times
           of the three flip-flops took CI past 60             step. Constraint tables are 2 by 2,         printed by make test, and a bar on  are printed, the bar is
           minutes before signoff's own checks.                searches start from a bracket and stop at   the total.                          not built yet
                                                               5 %, and each search loads the models
                                                               once.

R2         Nets that cross a copy of idv_dfftmr_1    serious   A band of horizontal Metal3 tracks over     idv_dfftmr_1 clean in drc, lvs and  covered by drc, lvs,
           had no free layer, so the cell could not            each flip-flop carries the crossing nets,   lef, and routed in the block.       abutment, lef, pex and
           be routed.                                          packed by z3 as intervals. The plan put                                         the routed check of the
                                                               the band on Metal2, which the copies need                                       shuttle block
                                                               themselves, finding G1 of section 5.

R3         A Metal1 solve that stopped at its limit  serious   Each cell is routed by a fixed sequence of  Unit tests with one case that       covered by
           gave unknown, which failed the cell                 solves. An unsat or stopped solve passes    routes only with Metal2 and one     tests/test_route.py
           before Metal2 was tried.                            the cell to the next, and only the last     that fails both solves.
                                                               one can fail it.

R4         One voter closing the slave loops of all  serious   Each copy closes its loop through a voter   Spec rows upset_dfftmrfb_single     not built yet
           three copies of idv_dfftmrfb_1 flipped              of its own, Q comes from a fourth voter,    and upset_dfftmrfb_corrected.
           every copy on a single strike.                      and every loop voter is struck.

R5         Interpolation over a coarse first table   serious   The table indices are dense at the low      Spec row ring_period, the halved-   covered by
           interval missed a ring stage's delay by             end, and only the first stage is gated,     delay fault and a unit test of the
           8 % to 12 %, and the ring started from              with the other B inputs high.               prediction.
           its symmetric state.

R6         Liberty ranges taken from a block that    minor     The indices are fixed in the source over    signoff's liberty and arcs checks.  covered by
           does not exist on a clean clone, and far            the kit's range, with max_transition and
           below the loads of idv_maj3_4.                      max_capacitance at the top indices.

R7         The plan claimed that the block's tracks  minor     The platform's stock tracks are kept, and   The template test, which reads the  covered by
           met the pins, but the platform's Metal2             pins are at least as wide as the kit's.     tracks from the platform, and
           pitch of 0.42 um meets a pin in one                                                             signoff's routed check.
           placement of seven.

R8         Slice order alone could leave the         minor,    CP-SAT places each copy's clock inverters   copy_spacing_um of the upset        covered by the bench
           storage diffusions of two copies 0.21 um  stretch   and input switch at the sides that face     bench, checked once against a       upset_dfftmr, which
           apart.                                    row       another copy.                               layout in tests/cases.              measures the spacing on
                                                                                                                                               the cell's GDS at each
                                                                                                                                               corner, and by
                                                                                                                                               tests/test_spacing.py on
                                                                                                                                               hand-worked layouts

R9         Icarus Verilog ignores specify blocks by  minor     The test is compiled with -gspecify,        The fault specify_delay_changed.    not built yet
           default, so a model with wrong delays               samples Q at Liberty times and has a
           would pass.                                         planted delay change.

not taken  The idv_mai3_1 area bound of 21.77 um2    none      No change. sg13g2_a21o_1, with A1 on B, A2  The area goals of idv_mai3_1 and    runs now
           was held to have no valid kit composite.            on C and B1 on A, driving B1 of             idv_maj3_1.
                                                               sg13g2_o21ai_1, with A1 on B and A2 on C,
                                                               gives the inverted majority in all eight
                                                               input codes.
=========  ========================================  ========  ==========================================  ==================================  ========================

3. Second review of the plan
============================

A second review of the plan found three more cases, listed below. Cases 1 and 2 are built. The pass rule of case 1 is identicalvoter/models/capture.py, which tests/test_capture.py tests with a copy that misses while Q is right and with unequal settling delays in both orders. The setup, hold and pulse-width searches of identicalvoter/models/sequential.py judge every point by it, so the constraint tables of idv_dfftmr_1 in lib/tt and lib/ss are found under it, and tests/test_sequential.py::test_setup_against_own_runs checks one such search against runs of its own deck. Recovery and removal have no cell yet, because no flip-flop of the library has a reset. In case 2 each cell family has its own footprint and idv_tfilt_s_1 is dont_use, the shuttle block sets dont_touch on the filter before its floorplan, and identicalvoter/block/instances.py compares the project's instances of its synthesised and routed netlists, which tests/test_instances.py tests with a missing filter and a swapped voter. Each open case is held by the pending row named in the table.

====  ================================================  ================================================  ====================================
case  failing case                                      fix                                               pending row
====  ================================================  ================================================  ====================================
1     Setup, hold, recovery, removal and pulse-width    Every copy must capture at each published limit.  none, built
      limits judged only at Q pass while the voter
      hides a copy that failed to capture.

2     The Liberty presents a filter as a plain buffer   The filters and hardened flip-flops are marked    none, built
      and a hardened flip-flop as a plain one, so the   dont_use and dont_touch in the Liberty and the
      flow may remove, swap or insert them.             block.

3     The loop voters of different copies of            The storage diffusions of different copies, loop  brief:review:loop_voter_spacing
      idv_dfftmrfb_1 may sit side by side, so that one  voters included, are at least 2 um apart in
      particle upsets two copies.                       every flip-flop.
====  ================================================  ================================================  ====================================

4. Review of the updated plan
=============================

A fourth review, of the plan as updated after the second review and the first two cells, found the four cases below. The plan now carries each fix.

====  ================================================  ================================================  ========================================
case  failing case                                      fix                                               state
====  ================================================  ================================================  ========================================
U1    Clock tree synthesis on the installed OpenROAD    Each cell family has its own cell_footprint,      covered by the shuttle block, whose
      stops with ODB-0370 on a dont_touch flip-flop,    which MATCH_CELL_FOOTPRINT makes every repair     flow sets dont_touch on the filter and
      and hold repair with RSZ-3009 on its output, so   step respect. Only the filters are dont_touch,    the ring, not on the flip-flops, and
      a block with dont_touch flip-flops never          and the instances of the synthesised and routed   whose instances are compared
      reaches routing.                                  netlists are compared.

U2    Generating the ten cells and the rebuilds under   Each distinct slice is solved once and placed     covered by the build report of
      the faults would take about 35 core-minutes at    again, mirrored where needed. The placement       idv_dfftmr_1, whose three copies share
      the voters' rate of 90 s of one core each.        objective ranks the largest number of nets        one routing, and by the CPU time of
                                                        across a column second, so that fewer orders      every solve that each report gives
                                                        fail before one routes.

U3    With clock slews up to 2.507 ns, the flip-flop    The CLK max_transition is 0.5 ns with the clock   partly: the characterisation of
      characterisation and upset runs take CI to 80 to  slew indices ending there, every run writes the   idv_dfftmr_1 and the bench
      90 minutes on two cores.                          starting state with fast edges, and the budget    upset_dfftmr print their runs and
                                                        is corrected from measured runs.                  core-minutes, and the budget is not
                                                                                                          corrected from them yet

U4    signoff runs each corner in its own folder and    Each corner searches the critical charge on its   covered by the bench upset_dfftmr,
      empties it first, so an ss critical-charge        own, in five steps on a logarithmic scale from    whose searches at each corner start
      search that starts from the tt result has no      1 to 100 fC.                                      from 1 fC and 100 fC
      bracket or a stale one.
====  ================================================  ================================================  ========================================

5. Findings of the generator runs
=================================

The findings below were not made by a review. They come from runs of the generator on the copy of idv_dfftmr_1 and on idv_tfilt_s_1. G1 is met by moving the band to Metal3, and G2 to G5 are fixed.

G1. A copy's switch pairs need a crossing layer (serious). Each copy has two pairs of transmission gates, the master pair XTN1 and XTN2 and the slave pair XTN3 and XTN4 with their PMOS halves. The two switches of a pair share their middle diffusion, and the NMOS half of one takes cn where the NMOS half of the other takes cp, so the two clocks cross between the columns. The middle diffusion joins its NMOS and PMOS contacts by a Metal1 strap through the middle channel, which blocks Metal1 there. The split gate pads, one row either side of the shared gate row, leave no room for a poly bridge between them. Metal1 alone cannot carry two nets across each other, so one clock must change to poly or Metal2 between the columns.

The case is kept as tests/test_route.py::test_switch_pair_routes, which places the master pair of cells/idv_dfftmr_1.spice alone and routes it. It fails with an unsatisfiable solve and is listed as an expected failure under the pending row brief:generator:split_switch_pairs. The whole copy, idv_dfftmr_copy, was also placed and routed with scratch scripts that call the generator's own functions, in runs made before commit a178cc7 on its placement and routing code. Its first six placement orders, each 11 columns wide with split switches, were unsatisfiable in 5 to 7 s of routing each. The first four orders were also unsatisfiable under a trial router that gave each net three or four trunk rows, which the project does not keep, and the first three with Metal2 straps allowed. The first eight orders without split gate lines, 12 columns wide, were unsatisfiable too.

The ways out below each change the plan. A Metal2 jumper for one clock of each pair would cross the middle channel, where section 4.4 of the plan reserves the band over the middle copy for D, CLK and a copy output. A poly bridge for one clock fits between the split pads only when the switch contacts lie two rows from the gate row, which limits a switch to 0.27 um of NMOS and 0.52 um of PMOS, and the other clock must then still cross the middle strap. A crossing band on Metal3 would leave Metal2 free for jumpers inside the copies, at the cost of Metal3 over the cell.

Four generator changes were later tried on scratch copies of the generator at commit c54de61, none of which is kept. They ran the pair of test_switch_pair_routes and the first two to four placement orders of the whole copy. A placement rule that keeps two split columns with swapped gates from sharing a slot, together with a poly jog in a gate column that holds no device, let the pair route on poly and Metal1 at its fifth order, 3.36 um wide, but no order of the copy routed, and each copy order took 85 to 136 s to place. Straps of one row, a poly bridge through the shared slot and a limit on the nets across a strap did not route the copy either. In every order that was counted, some diffusion column whose NMOS and PMOS contacts join by a strap has three or more other nets across it. Metal1 passes such a strap only on the rows next to the rails, so at most two nets can cross it, and these orders cannot route on poly and Metal1. The Metal2 band trunks of commit a72ede8 do not route the copy either. With the band allowed, and with the feedback PMOS widened to 0.64 um for the test, its first six orders were unsatisfiable in 15 to 22 s each, and so were the first four with straps also allowed to join a band trunk. A clock of a switch pair meets its NMOS pad from below and its PMOS pad from above, so it cannot keep the one band row that a trunk has. The nearest approach came from a scratch router in which a strap joins its net's band trunk on Metal2, with split gate lines off, so that each column pairs the NMOS of one switch with the PMOS of the other on one gate line. At the first order of the copy without its three pins, dropping any one of D, VDD, VSS, cn, cp, m or mf left a satisfiable routing, but with all nets the first five orders were unsatisfiable, with and without the pins. Without split lines the clocks no longer cross between the columns, and D and mf cross instead, which a band trunk can carry. A copy that routes therefore seems to need more Metal2 inside the copy than the band of the plan leaves over the middle copy, or a crossing layer above it.

A copy does route with the generator of commit 431d2c7 when split gate lines are off and the band trunks of section 4 are allowed inside the copy. This was run with a scratch script that calls the generator's own functions with those two settings, on the copy with its feedback PMOS XIP2 and XIP4 widened from 0.42 um to 0.64 um. The sixth placement order routed, 11.04 um wide, and its GDS passed drc, lvs, abutment, lef, original and pex of signoff in a scratch configuration. The copy then puts cn on the Metal2 track at 1.20 um, m and sb on the track at 1.88 um and cp on the track at 2.56 um, which are the three tracks that section 4.4 of the plan reserves for the nets that cross a copy. Only the Metal2 tracks at 0.52 um and 3.24 um stay free over a copy, enough for D and CLK but not for a copy output on its way to the voter. With the feedback PMOS at 0.42 um, the first eight orders did not route. The plan must therefore choose where the crossing nets run, for example the copy outputs on Metal3, before idv_dfftmr_1 can be drawn.

The project has taken the band to Metal3. The copies keep the Metal2 band trunks of section 4 inside them and route with plain gate lines, and the nets between slices (D, CLK and the three copy outputs) run on horizontal Metal3 tracks over the cell, each reached from its slice through a Via1, a Metal2 pad and a Via2. Section 4 of the identicalvoter datasheet describes the taps and the z3 solves that place them. The cost is Metal3 over the cell, which the LEF marks as an obstruction on the band rows, so that the block's router has fewer Metal3 tracks over a flip-flop. The shuttle block of section 7 of the datasheet routes 32 of these flip-flops with the platform's stock settings, and its GDS passes the routed check. The feedback PMOS XIP2 and XIP4 stay at 0.64 um, the width at which the copy routed. The split gate lines of a switch pair still do not route, which the pending row brief:generator:split_switch_pairs keeps open.

G2. A strap could end on too little Metal1 (fixed). The lower end of a Metal2 strap stands on a contact, and its Metal1 was only the contact landing and the via landing, about 0.06 um2 against the 0.09 um2 of rule M1.d. The voters use no strap, so the fault first showed on a trial layout of idv_tfilt_s_1, where signoff's drc reported it. The via landing over a contact now runs 0.215 um above and below the row, enough for the area on its own. The router keeps the rows above and below every via free of other nets and counts the tall landing against the nodes of those rows in the next columns. The drc check of idv_tfilt_s_1 covers it.

G3. A net could fill a square of nodes (fixed). z3 may give one net all four nodes of a square, and the drawn wires then merge into metal wider than 0.3 um. Rule M1.e then asks 0.22 um to any neighbour that runs beside it for more than 1 um, where the column pitch leaves 0.20 um beside a pin. A trial layout of idv_tfilt_s_1 failed M1.e in this way next to its pin X. The router now forbids the square, which tests/test_route.py::test_square_of_one_net_fails checks. The rule moved the routing of both voters, whose widths did not change.

G4. The placer did not know the least contacted width (minor, fixed). A PMOS narrower than 0.61 um whose slot is not shared with a wider device has no contact row on the generator's grid, and an NMOS narrower than 0.30 um has none either. CP-SAT did not know this, so such an order stopped the floorplan with an error instead of passing to the next order. It was met with a keeper of 0.30 um in a first schematic of idv_tfilt_s_1 and with a lone PMOS of 0.42 um in a scratch placement of the flip-flop copy. The generator now works out which devices cannot hold a contact of their own, and CP-SAT places each of them between two devices of its row that can. tests/test_place.py holds the least widths, worked out from the rule values, and a NAND3 of tests/cases whose first order put its 0.42 um PMOS at the end of the row before the fix.

G5. Metal2 of two nets could meet across a diagonal (fixed). The track model kept Metal2 of different nets apart in the next column of a row and in the next row of a column, but not on diagonal nodes. A strap of one net that ends on a row and a band trunk of another net that starts on the next row and the next column come 0.18 um apart there, under the 0.21 um of rule M2.b. signoff's drc found six such places in a scratch build of idv_dfftmr_1, two in each copy. Diagonal nodes of Metal2 now hold one net, which tests/test_route.py::test_diagonal_metal2_holds_one_net checks on a case whose strap and band stand so without the rule. The rule moved the routing of idv_tfilt_s_1, whose width did not change, and its views were rebuilt.

6. Review of the generator levers
=================================

The review of the flip-flop's input stage, the generator levers and the upset study, section 5 of the Design review of the architecture, found the cases F1 to F4. F2 and F3 concern the generator and are listed below with the fix that the generator now carries. F1 and F4 belong to the re-sizing of idv_dfftmr_1, which section 7 gives.

====  ================================================  ================================================  ========================================
case  failing case                                      fix                                               state
====  ================================================  ================================================  ========================================
F2    Every order of the copy of idv_dfftmr_1 is        The last solve of the sequence is tracked by      covered by tests/test_capacity.py, whose
      unsat in the Metal1 solve and routes only with    column, and only its unsat core is learnt: the    case cell_strap is unsat on Metal1 and
      Metal2, so a conflict learnt from the first       cell width, the devices at every device column    routes with Metal2 after a conflict of
      solve removes the routable order.                 that touches the core and the spans of the nets   another order is learnt, and whose
                                                        that reach it. A stopped solve and an earlier     Metal1 conflict would remove it, and by
                                                        solve of the sequence teach nothing.              idv_dfftmr_1, routed in CI

F3    Rejecting every failed order still left           CP-SAT holds capacity constraints for the last    partly: in the generator benchmark at
      idv_mai3_1 at 28 s, idv_maj3_1 at 27 s and        solve, with the room of pins and taps. The        commit eabf6d7 idv_maj3_1 meets its
      idv_dfftmr_1 at 204 s of one core, because the    improvement solves are at most eight and share    target, and the other cells miss theirs,
      improvement solves took most of a routed          a resource limit of 10,000,000. The routing       as the pending list records. The
      order's time.                                     model keeps each net to the columns it can        Boolean encoding is in use.
                                                        reach, makes its shared terms once and is
                                                        solved in a Boolean encoding. A recipe names
                                                        the solves of its sequence.
====  ================================================  ================================================  ========================================

The capacity constraints count what any routing must use, so they exclude no order that routes. They now count the room of pins and taps. A net with a pin takes a track in every column from its terminals to the pin, a tap stands within its net's reach, its Via1 landing keeps the rows beside it clear, and its Metal2 pad takes a Metal2 track, or two on a row between tracks, in both of its columns. tests/test_capacity.py shows each count at its limit: a pin inside five nested bus nets of cell_pin is placed and routes on Metal1 in either mirror, and inside seven nets it is excluded; a tap whose pad lies on an odd row fits inside six nets of cell_bus on a stub of seven rows and not inside seven. At the pin count's own limit of six nets the case does not route, which the pending row brief:generator:pin_room records.

The counts excluded none of the failed orders of the four cells. On idv_maj3_1 the first failed order with the pin of C alone became routable on Metal1 once the pin's extension past a wire was set to zero in a scratch run, so the pin fails beside a grown contact landing of another net in the next column, which no count of one column sees. On the copy of idv_dfftmr_1 the first failed order of a scratch run routed once the two taps of s were left out. The voters now run the Metal1 solve alone, as they are drawn in poly and Metal1, so a failed order costs that solve only, and the copies and the filter run the Metal2 solve alone. In the benchmark run at commit eabf6d7 the voters routed at the orders 9 and 5 of the baseline, and the copy at its twelfth order.

A count that left out a net whose two diffusions share one slot, where it has no contact and no wire, changed the placement of the voter slice of idv_dfftmr_1. Its taps then offered other band rows to the copy, and no order of the copy routed within 40. In the same working tree, routing the copy before the voter left the voter with no routed order within 40, with or without Metal2. The copy's routing thus depends on the band rows that the voter's taps happen to offer. The count keeps the shared net, and the pending row brief:generator:shared_slot_count records it.

The Boolean encoding of commit 4fcbbea routes every cell again. It was taken out at commit a577953 because its routing of idv_tfilt_s_1 shortened the filter width at tt to 361.4 ps in the CI run of commit 485032f, under the lower limit of 360 ps with pulses of 0.9 times the stated 400 ps. The filter has since been re-sized so that its widths grow about 1.61 times from tt to ss, against 1.63 to 1.64 times before, and sit at least 25 ps inside their limits at both corners on the committed layout, as section 6 of the identicalvoter datasheet gives. Two placements of one earlier trial schematic gave tt widths 20 ps apart, so a change of routing can still take up most of that margin.

7. Re-sizing of idv_dfftmr_1
============================

The first drawing of idv_dfftmr_1 fed D to the three master switches directly. ngspice runs made outside the project on the netlist that `signoff extract` wrote at commit b028d98, with 50 ps edges and 10 fF on Q, measured it against sg13g2_dfrbp_1 as listed below.

=============================================  ===============  ==============  ==========
figure at tt                                   idv_dfftmr_1     sg13g2_dfrbp_1  ratio
=============================================  ===============  ==============  ==========
CLK to Q, Q rising and falling                 323 and 284 ps   202 and 197 ps  1.60, 1.44
capacitance of D, CLK low and CLK high         23.7 and 9.2 fF  1.7 fF          13.8, 5.4
capacitance of CLK                             13.5 fF          3.8 fF          3.6
energy per cycle at 500 MHz, D at 0            75.3 fJ          19.3 fJ         3.9
hold, D rising after CLK                       +54 ps           -49 ps
=============================================  ===============  ==============  ==========

The three cases that the re-sizing answers are listed below, with the fix that the cell now carries and the test or run that covers each. The figures of the fixed cell are those of doc/reports/flipflop_vs_kit.md at commit 4908007, which section 5 of the identicalvoter datasheet gives.

====  ================================================  ================================================  ========================================
case  failing case                                      fix                                               state
====  ================================================  ================================================  ========================================
D1    D drove the three master switches and ran 40 um   D enters through a buffer of two small            covered by the flip-flop comparison at
      along the band, so it loaded its driver with      inverters in its own slice, and only its output   tt and ss, where D is 2.49 fF and
      23.7 fF while CLK was low and 9.2 fF while it     db runs on the band, to one input inverter in     2.42 fF in both clock phases, 1.60 and
      was high, 14 and 5 times the kit's D, and its     each copy. The inverting voter drives Q itself,   1.65 times the Liberty D of
      hold for D rising was 54 ps against the kit's     and the slave's forward inverter, the voter and   sg13g2_dfrbp_1, the hold is -109 ps
      -49 ps.                                           the clock inverters were re-sized.                or less, and
                                                                                                          CLK to Q at 50 ps and 10 fF is 1.07
                                                                                                          to 1.14 times the kit's

F1    While CLK is low the three master switches meet   Each copy takes db through an input inverter of   covered by the bench upset_dfftmr,
      on the one D net. An 80 fC strike on x1_m 30 to   its own, so db meets only gates. The upset bench  whose spec row upset_dfftmr_single
      150 ps before CLK rose pulled D from a real       strikes every master node in the last 300 ps of   counts the strikes on the masters
      driver, and all three masters captured it.        CLK low, with D and CLK from sg13g2_buf_1.        while CLK is low at tt and ss, and by
                                                                                                          tests/test_upsets.py, whose strike on
                                                                                                          the unbuffered schematic of
                                                                                                          tests/cases flips Q

F4    With D steady only CLK, cn and cp switch, and     The clock inverters, the switches that they       covered by the flip-flop comparison,
      re-sizing the slave and the voter did not         drive and the keepers are at or near the least    where the energy per cycle with D
      lower the energy of 75.3 fJ, 3.9 times the        contacted width, width was moved to the cp        steady is 74.3 fJ at tt and 60.6 fJ
      kit's. About 24 fJ came from the clock wiring     inverter's PMOS for the falling edge of Q, and    at ss, 3.24 and 3.23 times the kit's.
      and junctions.                                    the clock wire capacitance fell from 28.6 fF to
                                                        23.7 fF in the new layout.
====  ================================================  ================================================  ========================================

The clock wire capacitance is the sum of the capacitors that touch CLK, cn and cp in the netlist that `signoff extract` wrote, before the change and at commit 4908007. Before the upset bench was written, a case of 80 fC on x1_m 100 ps before CLK rose held in all four runs of .ci/run on a clean clone of commit 9d871bd, and failed in all four on the extracted netlist of commit 81e0be6. The upset bench replaced it. The shuttle block's detailed router left 10 violations after its third pass with the cell of commit 81e0be6, 9 of them at a register's pins, and none with the re-sized cell, as section 7 of the identicalvoter datasheet gives.

