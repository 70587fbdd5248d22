==============================
identicalvoter design review
==============================

1. Design
=========

identicalvoter is a library of triplicated flip-flops, majority voters and transient filters for the IHP SG13G2 process, generated in Python from the transistor netlist of each cell. This document keeps the findings against its plan, the fix taken for each and the test or run that covers it. The project now holds the row template, the cell generator and the cells idv_mai3_1 and idv_maj3_1 with their area bounds, so most findings are not covered yet. Each part that covers one stays open in the pending list until it is built.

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

R2         Nets that cross a copy of idv_dfftmr_1    serious   A band of horizontal Metal2 tracks in the   idv_dfftmr_1 clean in drc, lvs and  not built yet
           had no free layer, so the cell could not            middle of each flip-flop carries the        lef, and routed in the block.
           be routed.                                          crossing nets, packed by z3 as intervals.

R3         A Metal1 solve that stopped at its limit  serious   Each cell is routed by a fixed sequence of  Unit tests with one case that       covered by
           gave unknown, which failed the cell                 solves. An unsat or stopped solve passes    routes only with Metal2 and one     tests/test_route.py
           before Metal2 was tried.                            the cell to the next, and only the last     that fails both solves.
                                                               one can fail it.

R4         One voter closing the slave loops of all  serious   Each copy closes its loop through a voter   Spec rows upset_dfftmrfb_single     not built yet
           three copies of idv_dfftmrfb_1 flipped              of its own, Q comes from a fourth voter,    and upset_dfftmrfb_corrected.
           every copy on a single strike.                      and every loop voter is struck.

R5         Interpolation over a coarse first table   serious   The table indices are dense at the low      Spec row ring_period, the halved-   not built yet
           interval missed a ring stage's delay by             end, and only the first stage is gated,     delay fault and a unit test of the
           8 % to 12 %, and the ring started from              with the other B inputs high.               prediction.
           its symmetric state.

R6         Liberty ranges taken from a block that    minor     The indices are fixed in the source over    signoff's liberty and arcs checks.  not built yet
           does not exist on a clean clone, and far            the kit's range, with max_transition and
           below the loads of idv_maj3_4.                      max_capacitance at the top indices.

R7         The plan claimed that the block's tracks  minor     The platform's stock tracks are kept, and   The template test, which reads the  partly: the template
           met the pins, but the platform's Metal2             pins are at least as wide as the kit's.     tracks from the platform, and       test runs, the routed
           pitch of 0.42 um meets a pin in one                                                             signoff's routed check.             check is not built yet
           placement of seven.

R8         Slice order alone could leave the         minor,    CP-SAT places each copy's clock inverters   copy_spacing_um of the upset        not built yet
           storage diffusions of two copies 0.21 um  stretch   and input switch at the sides that face     bench, checked once against a
           apart.                                    row       another copy.                               layout in tests/cases.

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

A second review of the plan found three more cases, listed below. None of them is built yet, and each is held by the pending row named in the table.

====  ================================================  ================================================  ====================================
case  failing case                                      fix                                               pending row
====  ================================================  ================================================  ====================================
1     Setup, hold, recovery, removal and pulse-width    Every copy must capture at each published limit.  brief:review:constraints_all_copies
      limits judged only at Q pass while the voter
      hides a copy that failed to capture.

2     The Liberty presents a filter as a plain buffer   The filters and hardened flip-flops are marked    brief:review:dont_touch
      and a hardened flip-flop as a plain one, so the   dont_use and dont_touch in the Liberty and the
      flow may remove, swap or insert them.             block.

3     The loop voters of different copies of            The storage diffusions of different copies, loop  brief:review:loop_voter_spacing
      idv_dfftmrfb_1 may sit side by side, so that one  voters included, are at least 2 um apart in
      particle upsets two copies.                       every flip-flop.
====  ================================================  ================================================  ====================================
