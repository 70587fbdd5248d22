========================
identicalvoter datasheet
========================

1. Library
==========

identicalvoter is a library of triplicated flip-flops, majority voters and transient filters for the IHP SG13G2 process. Its cells fit the rows of the kit's sg13g2_stdcell library and abut the kit's own cells. Each cell is generated in Python from its transistor netlist. OR-Tools CP-SAT orders the transistors for shared diffusion, z3 assigns the Metal1, Metal2 and Metal3 tracks under the kit's rule values, and klayout.db writes the GDS and the LEF. A solve that ends unsatisfiable, unknown or at its count limit fails the cell, and no default layout is drawn in its place.

The cells of the first release are listed below. The central cells are drawn first, and they must pass every check and route in the shuttle test block before any other cell is drawn. Every cell also has the supply pins VDD and VSS on its rails.

==============  ==================================================================================  ===============  ==========  =======
cell            function                                                                            inputs           outputs     central
==============  ==================================================================================  ===============  ==========  =======
idv_dfftmr_1    three master-slave D flip-flops clocked on the rising edge, with a majority voter   D, CLK           Q           yes
idv_maj3_1      Y = majority(A, B, C)                                                               A, B, C          Y           yes
idv_mai3_1      Y = not majority(A, B, C)                                                           A, B, C          Y           yes
idv_tfilt_s_1   transient filter of the short width                                                 A                X           yes
idv_dfftmrr_1   idv_dfftmr_1 with an active-low asynchronous reset                                  D, CLK, RESET_B  Q           no
idv_dfftmrfb_1  idv_dfftmr_1 whose copies each close their slave loop through a voter of their own  D, CLK           Q           no
idv_maj3_2      idv_maj3_1 with twice the output drive                                              A, B, C          Y           no
idv_maj3_4      idv_maj3_1 with four times the output drive                                         A, B, C          Y           no
idv_maj3e_1     majority with a disagreement flag, FLAG = 1 unless A = B = C                        A, B, C          Y, FLAG     no
idv_tfilt_l_1   transient filter of the long width                                                  A                X           no
==============  ==================================================================================  ===============  ==========  =======

2. Row template
===============

Every cell fits the kit's CoreSite rows. Its outline, wells, implants, ties and pins follow the kit's own cells, so that a cell can abut any kit cell in a row. The template is listed below. Vertical positions are measured from the cell's lower edge, and overhangs outward from its left and right edges.

==========================  ==============================================================================
item                        value
==========================  ==============================================================================
row height                  3.78 um
site                        CoreSite, 0.48 um wide, with the cell width a whole number of sites
cell boundary               prBoundary (189/4) equal to the cell box
supply rails                Metal1 (8/0), 0.44 um wide and the full cell width, VSS centred on the lower edge and VDD on the upper edge
NWell (31/0)                from 1.75 to 4.17 um, with 0.24 um of overhang
pSD (14/0) over the PMOS    from 1.76 to 3.60 um
pSD over the substrate tie  from -0.18 to 0.18 um
pSD overhang                0.07 um, for both pSD shapes
substrate tie               Activ (1/0) from -0.15 to 0.15 um, under VSS and the full cell width
NWell tie                   Activ from 3.63 to 3.93 um, under VDD and the full cell width
tie contacts                Cont (6/0), one per site in each tie, the first with its left edge 0.16 um from the cell's left edge
signal pins                 Metal1 pin shapes (8/2) with a text label (8/25), at least 0.23 um wide
Metal1 tracks in a block    horizontal, 0.48 um pitch
Metal2 tracks in a block    vertical, 0.42 um pitch
==========================  ==============================================================================

Each cell ties its own substrate and NWell under its rails, as the kit's cells do, so a row needs no tap cells. Every diffusion of a cell therefore lies within one row height of a tie, far inside the distance that rules LU.a and LU.b of the SG13G2 Layout Rules (section 7.2.2) allow.

Signal pins are drawn on Metal1 alone, and each crosses at least two horizontal Metal1 tracks. Every Metal2 shape of a cell is an obstruction in its LEF. The block keeps the stock tracks of the ihp-sg13g2 platform of OpenROAD-flow-scripts, which differ from the pitches in the kit's technology LEF. The Metal2 tracks do not line up with the site, so a pin meets a Metal2 track only at some placements, as the kit's own pins do.

The values of the table are compared with sg13g2_inv_1 from the kit's GDS by tests/test_template.py, which measures that cell each time it runs. The same test reads the site from the kit's cell LEF, the layer numbers from the kit's KLayout layer properties and the track pitches from the platform.

3. Voters
=========

idv_mai3_1 is a mirror gate of ten transistors. Its pull-down network conducts through A and B in series, or through C in series with A and B in parallel, and its pull-up network is the same network in PMOS, which is valid because the majority function is self-dual. idv_maj3_1 adds an output inverter to the same gate. All devices are sg13_lv_nmos and sg13_lv_pmos of 0.13 um length, with the widths listed below.

==========  ==================================  ===========  ===========
cell        devices                             NMOS width   PMOS width
==========  ==================================  ===========  ===========
idv_mai3_1  mirror gate                         0.64 um      1.00 um
idv_maj3_1  mirror gate                         0.64 um      1.00 um
idv_maj3_1  output inverter                     0.72 um      1.12 um
==========  ==================================  ===========  ===========

The pins A, B and C are inputs and Y is the output. Each pin is a Metal1 shape at least 0.23 um wide and 1.18 um tall, so it crosses two horizontal Metal1 tracks of the block at any placement. Both cells are routed on poly and Metal1 alone and have no Metal2.

The Liberty gives idv_maj3_1 the footprint idv_maj3 and idv_mai3_1 the footprint idv_mai3, which the other drives of each voter will share, so that footprint matching in a flow swaps a voter only for another drive of itself.

The size of each cell and its bound from the specification are listed below. The widths and the routing solve are from the build reports of `make all` at commit 2764034, and the areas are the figures idv_mai3_1.area_um2 and idv_maj3_1.area_um2 of `make signoff` on the same layouts. The routing of both voters changed at commit a72ede8 under the generator's rule against same-net squares, and again at commit 2764034. Neither voter uses Metal2, but the solves of the orders that fail before one routes now carry the rule on diagonal Metal2 nodes of section 4, and z3 keeps state from one solve to the next within a build, so the routed order took another path. It changed once more at commit 15cb607, whose improvement solves are bounded as section 4 describes. Their widths did not change.

==========  ========  =====  ===========  ==========  ===========
cell        width     sites  area         bound       routed by
==========  ========  =====  ===========  ==========  ===========
idv_mai3_1  4.80 um   10     18.144 um2   21.77 um2   poly_metal1
idv_maj3_1  5.28 um   11     19.958 um2   23.58 um2   poly_metal1
==========  ========  =====  ===========  ==========  ===========

4. Generator
============

The generator draws every cell on one grid. Its columns are 0.395 um apart, the larger of the Metal1 pitch beside a contact landing and the poly pitch beside a gate contact pad, and diffusion contacts and gate lines take turns on them. Its nine rows are 0.34 um apart, the Metal1 pitch, from 0.52 um to 3.24 um, which keeps the wide-line space of rule M1.e to the rails. The NMOS diffusion starts at 0.71 um and the PMOS diffusion at 2.10 um, and the gate contacts lie on the row at 1.88 um between them. All of these numbers are worked out from the kit's rule values when the generator runs.

CP-SAT orders the transistors of each row. Its objective ranks the cell width first, the largest number of nets that pass any half column second and the estimated wire length third. The second term is the number of tracks that the router must find at the most crowded place, so it puts first the orders that leave the router room. A PMOS and an NMOS share a column when their gates are on one net, or when they are the two halves of a transmission gate. Such a column has split gate lines. The NMOS half is contacted one row below the shared gate row and the PMOS half one row above it, so the two pads keep the poly space of rule Gat.b. The PMOS of a split column starts at 2.44 um instead of 2.10 um to clear its own contact, so a switch fits a split column when its NMOS is at most 0.61 um wide and its PMOS at most 0.86 um. These three values are those that the generator works out from the kit's rule values at commit a178cc7.

z3 then routes that order. Each net has two horizontal trunk rows joined by a jog column, and a vertical branch from each terminal to its trunk. A first solve allows poly and Metal1 only, and a second adds vertical Metal2 straps. When every solve of an order fails, the next order that CP-SAT proposes is routed, up to 40 orders. A cell with no routed order fails, and nothing is written for it. A recipe may name the solves of its sequence with SOLVES. The voters, which are drawn in poly and Metal1 alone, run the first solve only, so an order that Metal1 cannot route fails at once instead of being routed with straps. idv_tfilt_s_1, whose delay line is drawn with Metal2, and the copies of idv_dfftmr_1, every order of which is unsat on Metal1 (finding F2 of the identicalvoter design review), run the second solve only.

CP-SAT also holds capacity constraints for the last solve of the sequence. At every column, each net whose span reaches it takes a track, a VSS or VDD contact takes its rows to the rail, two rows on this grid, and a pin takes four rows. The column offers the nine Metal1 rows. Where the recipe opens the band, it offers five Metal2 tracks more, since Metal2 of two nets keeps a row apart. Every term counts what any routing must use, so the constraints exclude no order that routes.

The pins and taps are counted with the room that they take. A net with a pin reaches from its terminals to the pin column, because its trunk is stretched to meet the pin, and it takes a track in every column between. A tap stands on its net's Metal1, so it lies within the columns that the net reaches. Its Via1 landing keeps the rows above and below it free of other nets, two rows in all, or one row where the tap may stand on a row next to a rail and lie flat. Its Metal2 pad covers its own column and one beside it, and keeps other Metal2 a row away, so a pad on a row between two Metal2 tracks takes both of them. The pad may carry the net's own band trunk, so in a column where the net already holds a track the pad costs one track less. The rows that a pin and a tap landing of one net hold in one column may overlap, so only the greater is counted. A net whose two diffusions share one slot has no contact and no wire there, but the count still takes a track for it, which the pending row brief:generator:shared_slot_count records.

The last solve is also tracked by column. Each constraint that concerns a few columns is guarded by a literal of each of them, so that an unsat result names the columns of its conflict. The cell width, the devices at every device column that touches those columns and the spans of the nets that reach them are added to CP-SAT as a conflict, and no later order repeats it. Nothing is learnt from an earlier solve of the sequence or from a solve that stops at its limit, because the copy of idv_dfftmr_1 is unsat on Metal1 at every order and routes with Metal2 (finding F2 of the identicalvoter design review). The conflict keeps the columns that z3 names without minimising them, since z3 took longer to minimise a core of the copy than to fail the order, and removed few of its columns.

z3 solves this model in a Boolean encoding, identicalvoter/layout/boolean.py. Each integer of the model, such as a trunk row, a jog column, an access row or the position of a pin or a tap, is held by one literal for each of its values, exactly one of which is true, and each comparison is a disjunction of those literals. The extensions and the routing cost are pseudo-Boolean sums. The solver is z3's finite-domain solver, which works in its Boolean core alone. tests/test_route.py::test_encodings_agree checks that the integer model of route.py and the Boolean encoding give the same result on every routing case of tests/cases, in both solves.

Up to eight more solves shorten the wires of a routed order, at its width. They share a resource limit of 10,000,000, and a solve that reaches it keeps the best routing found. The routing model keeps each net to the columns that it can reach, makes each term that many constraints share once, and makes its conjunctions through z3's C interface, which skips the Python interface's checks of every argument.

A cell whose recipe sets METAL2_BAND may also put the trunk of a net in its second solve on one horizontal Metal2 track, with a via at every branch, so that the net passes over the Metal1 straps of other nets. Ports keep their trunks on Metal1 beside the pin, and a net on Metal2 spans at least two columns. Metal2 of different nets keeps one free column between its ends and one free row between its tracks, and two diagonal nodes hold Metal2 of one net only, since the ends of two nets there would come 0.18 um apart, under the 0.21 um of rule M2.b. idv_tfilt_s_1 uses this for the nets that pass its delay line.

Two rules keep the routing within rules that the track model does not see by itself. No net fills all four nodes of a square, because the merged wires would be wider than 0.3 um, and rule M1.e would then ask 0.22 um of every neighbour running beside them for more than 1 um. A via that stands on a contact has no other Metal1 of its net, so its landing runs 0.215 um above and below the row to meet the 0.09 um2 of rule M1.d. The rows above and below every via are kept free of other nets, and the tall landing is counted against the nodes of those rows in the next columns.

A device whose own active is too narrow for a contact row, a PMOS under 0.61 um or an NMOS under 0.30 um, is placed between two devices of its row that hold contacts, so that its contacts stand in their wider active.

A recipe may also bound the placement search. MAX_COLUMNS limits the columns, CONFLICT_LIMIT replaces the 200,000 conflicts of the default, and LINEARIZATION_LEVEL sets that parameter of CP-SAT. idv_tfilt_s_1 sets 20 columns, 20,000 conflicts and level 0. In scratch runs made before commit a72ede8, an earlier schematic of the filter with 27 devices took six and a half minutes of one core for its first placement with the defaults, and with level 0 a search of 20,000 conflicts took about a third of the time of the default level.

A flip-flop is drawn from slices. Each subcircuit instance of its schematic is one slice, placed by CP-SAT and routed by z3 as a cell is, and the slices stand side by side in the row. A pin that several instances share, such as CLK of idv_dfftmr_1, stands in a slice of pins of its own, which is drawn without a solve, and a pin of one instance, such as D of idv_dfftmr_1 on its input buffer, is drawn in that instance's slice. Each distinct slice problem is solved once and placed again for the other instances of its subcircuit, mirrored where the band asks for it, so the three copies of idv_dfftmr_1 share one routing.

The nets between slices run on horizontal Metal3 tracks over the cell, the band. A slice gives each of its band nets a tap, which is a Via1 on the net's Metal1, a Metal2 pad over two columns that holds the 0.144 um2 of rule Mn.d, and a Via2 at the far end of the pad. The router places the taps with the rest of the slice. Two taps of nets that pass each other in the band stand at least two rows apart, since the Metal3 pitch of 0.41 um exceeds the row pitch of 0.34 um, and a port that meets different band nets in different instances, such as the slave output s of a copy, has two taps. The slices are routed one after the other, the slice of fewest devices first. z3 then works out the rows on which each band net can still fit beside the taps routed before, and a tap may take only those rows. When every slice is routed, z3 chooses one tap for each net in each slice, the row of each net and the mirroring of each slice. Nets on rows closer than the Metal3 pitch keep their spans 0.21 um apart, and eight more solves shorten the Metal3. Every tap offered to that solve was first checked against the shapes of its slice for the space rules of Metal1, Via1, Metal2 and Via2, with the Euclidean measure that the kit's deck uses. A tap on a lone contact landing runs 0.215 um along its column to hold the Metal1 area, as a strap's landing does. On the rows next to the rails the via landing lies flat along the row instead, so that it keeps its space to the rail, and the columns beside it are kept clear of other nets.

The slices are ordered so that the band nets pass the fewest slices, among the orders whose band nets find rows. A recipe gives the generator settings of each slice in a table, SLICES, and names in LABELS the storage nodes that are labelled in the top cell. A slice's EDGES setting names one or two groups of devices, and CP-SAT puts a device of the first group in the slice's first column and one of the second in its last. The copies of idv_dfftmr_1 put their clock inverters first, a side that faces another copy in section 4.4 of the plan, and hold nothing at their last column, as section 5 gives. The build measures the distance between the storage diffusions of two copies from the GDS that it writes, as section 5 describes.

Each build writes a report in build/reports/ with the order and the solve that routed the cell, the resource limit of that solve, the cost of the first routing and the final cost, the number of improvements and of learnt conflicts, the crossing count and the number of split columns of the order, and the CPU time of every placement and routing solve. The report of a flip-flop gives these for every slice problem, with the instances that share it, the Metal3 rows and length of the band, and the copy spacing measured from its GDS. The CPU times are printed for the budget of the plan and are never compared.

The side margin of a cell is the largest of half the spacing rules across its edge and the pSD enclosure of a PMOS active, rule pSD.c. The template's pSD ends 0.07 um past the cell edge, so the active must start at least 0.11 um inside it.

`make bench-generate` builds every cell with the generator of the working tree and with that of commit b028d98 in one run, on half the cores, and writes doc/reports/generator_speed.md. CI does not run it. The CPU time of all solves of each cell is listed below from its run at commit eabf6d7, three builds at a time on six cores of a host of eight, with the target of each cell. idv_maj3_1 meets its target, and the other cells miss theirs, as the pending list records with the reasons. The baseline's own builds took 1.41 to 1.56 times as long as in the run at commit 15cb607, whose figures the previous issue reported, so the host ran slower than then.

=============  ======  =================  ==============  ==========
cell           orders  this tree (s)      b028d98 (s)     target (s)
=============  ======  =================  ==============  ==========
idv_dfftmr_1   13      361.7              746.1           120
idv_mai3_1     9       25.9               179.4           20
idv_maj3_1     5       16.6               112.0           20
idv_tfilt_s_1  1       50.9               159.4           40
=============  ======  =================  ==============  ==========

The orders of idv_dfftmr_1 are those of its two slices, twelve of the copy and one of the voter. The voters routed at the same orders as the baseline, and their failed orders now cost only the Metal1 solve. idv_tfilt_s_1 has 29 transistors against the baseline's 26, and its one placement took 40.7 s of its 50.9 s. In the same run the final routing cost of idv_dfftmr_1 was 329 against 319, of idv_mai3_1 59 against 58 and of idv_maj3_1 83 against 81, and no cell changed its width.

5. idv_dfftmr_1
===============

idv_dfftmr_1 is three copies of the transmission-gate master-slave D flip-flop of section 11.1.5 of the textbook chapter on memory and advanced digital circuits, with a majority voter whose output is Q. D enters the cell through one small buffer of two inverters, and its output db drives an input inverter in each copy, so that the pin presents one small gate in both clock phases and the net that joins the copies meets only gates. Each copy makes its complementary clocks cn and cp from CLK with a pair of inverters of its own. Its master stores m and mb and is transparent while CLK is low, and its slave stores sb and s and takes mb while CLK is high. The copy's input inverter makes every copy store the inverse of D, so m and s hold the inverse of the value clocked in, and mb and sb the value itself. The voter is an inverting mirror majority gate that drives Q itself and so gives D back. The schematic is cells/idv_dfftmr_1.spice and the behavioural model is cells/idv_dfftmr_1.v.

The devices of the input buffer, of one copy and of the voter are listed below. All of them are sg13_lv_nmos and sg13_lv_pmos of 0.13 um length, and the cell has 80 transistors. No NMOS is wider than 0.72 um, which the generator draws without folding, and no device is narrower than the least width that holds a contact of its own, 0.30 um for NMOS and 0.61 um for PMOS.

============================  ==============================  ===========  ===========
stage                         devices                         NMOS width   PMOS width
============================  ==============================  ===========  ===========
input buffer, first stage     xi XN0, XP0                     0.42 um      0.64 um
input buffer, second stage    xi XN1, XP1                     0.52 um      0.78 um
copy input inverter           XNI0, XPI0                      0.42 um      0.64 um
clock inverter to cn          XCN0, XCP0                      0.72 um      0.61 um
clock inverter to cp          XCN1, XCP1                      0.30 um      1.00 um
master input switch           XTN1, XTP1                      0.30 um      0.61 um
master forward inverter       XIN1, XIP1                      0.72 um      1.00 um
master keeper and feedback    XIN2, XIP2, XTN2, XTP2          0.30 um      0.61 um
slave input switch            XTN3, XTP3                      0.72 um      0.80 um
slave forward inverter        XIN3, XIP3                      0.72 um      1.20 um
slave keeper and feedback     XIN4, XIP4, XTN4, XTP4          0.30 um      0.61 um
voter, mirror gate            XN0 to XN4, XP0 to XP4          0.72 um      1.05 um
============================  ==============================  ===========  ===========

The path from CLK to Q runs through the clock inverters, the slave input switch, the slave forward inverter and the voter, so those devices are sized for speed. With D steady only CLK, cn and cp switch, so the clock inverters, the switches that they drive and the keepers are kept small for energy. Q falls only after cp has risen and turned on XTN3, so width was moved from the PMOS of the cn inverter to the PMOS of the cp inverter. The widths were chosen in scratch ngspice runs of the schematic with lumped wire capacitors taken from the extraction of commit 81e0be6, outside the project's benches. In those runs narrower clock devices cost 3 ps to 6 ps of CLK to Q for each femtojoule saved, and the chosen point kept about 8 % of the CLK to Q limit and 6 % of the energy limit in hand. The voter drives Q through two series devices, so its drive at Q is about half that of the output inverter of sg13g2_dfrbp_1, and Q's transition grows faster with the load.

Each copy is a subcircuit, so the storage nodes of the first copy flatten to x1_m, x1_mb and x1_sb. The slave outputs are the top-level nets x1_s, x2_s and x3_s, which drive the voter. The pins are listed below, with their capacitances from the Liberty of `make lib` at commit d5840c0.

=====  =========  ============================================  ==========  ==========
pin    direction  function                                      tt          ss
=====  =========  ============================================  ==========  ==========
D      input      data, sampled on the rising edge of CLK       2.49 fF     2.42 fF
CLK    input      clock of all three copies                     11.04 fF    10.77 fF
Q      output     majority of the three copies
VDD    supply     1.2 V rail
VSS    ground     0 V rail
=====  =========  ============================================  ==========  ==========

The capacitance of D is the same with CLK low and with CLK high to within 0.1 %, because D meets only the gate of the input buffer. A cell whose D drove the three master switches directly loaded its driver with 23.7 fF while CLK was low and 9.2 fF while it was high.

The layout is drawn from six slices, listed below from left to right as the build at commit d5840c0 placed them. The three copies share one routing, and the slice of pins holds CLK, which all three copies share. D is a pin of the input buffer's slice and Q of the voter's.

===========  ==================  ========  ========
slice        subcircuit          width     mirrored
===========  ==================  ========  ========
pins         none, drawn         1.44 um   yes
x1           idv_dfftmr_copy     12.00 um  no
x2           idv_dfftmr_copy     12.00 um  no
xv           idv_dfftmr_voter    4.80 um   no
x3           idv_dfftmr_copy     12.00 um  no
xi           idv_dfftmr_input    2.40 um   no
===========  ==================  ========  ========

The cell is 44.64 um wide, 93 sites, and its area is 168.74 um2, against the goal of 170.55 um2 of three sg13g2_dfrbpq_1 and the kit's majority. CLK, db and the three copy outputs run on four Metal3 rows of the band, 95.09 um of Metal3 in all, with x2_s and x3_s sharing one row on either side of the voter. The copy routed at its fifth placement order, on poly, Metal1 and Metal2, after each of the four failed orders had added a learnt conflict. Its clock inverters take its first column. With its input inverter and input switch held at its last column as well, no order of 40 routed, so only the clock inverters are held at an edge. A copy uses split gate lines nowhere. The storage nodes m, mb, s and sb of every copy are labelled in the top cell on their own Metal1, as x1_m to x3_sb, so that a bench can probe them. These figures come from the build report of idv_dfftmr_1 at commit d5840c0.

The LEF gives each pin all the metal of its net. CLK's pin holds its Metal1 column in the slice of pins, the Metal1 of its gate contacts in each copy, the Metal2 pads of its taps and its Metal3 row of the band, so a block's router can reach CLK on Metal2 and Metal3 and meets no obstruction of CLK's own net beside the pin. The other nets' Metal1, Metal2 and Metal3 and every Via1 and Via2 of the cell are obstructions, so that a via that the router drops on CLK's Metal2 keeps its space to the cell's own cuts. Without the cuts in the LEF, the routed shuttle block at commit d5840c0 failed the kit's rules V1.a and V1.b at four places, each on the Metal1 and Metal2 of a register's CLK pin. D and Q are Metal1 pins of their slices, and db runs on the band away from D's pin. signoff's lef check passes on these pins, and the GDS needs no pin shapes on Metal2 or Metal3 for it.

The voter hides one broken copy at Q, so each copy is proved on its own by the copies bench, benches/copies_dfftmr.sp. It runs on the netlist that `signoff extract` writes, at both corners. CLK has a period of 4 ns and rises first at 2 ns. D takes the values 1, 0, 0, 1, 1, 0, 1 and 0, each 0.5 ns into a low phase of CLK, so that all four transitions and both held values are clocked in. Both inputs reach the cell through sg13g2_buf_1 from sources with 50 ps edges, and Q carries 2 fF. The waveforms of the twelve labelled storage nodes, x1_m to x3_sb, are judged by identicalvoter/studies/copies.py at two points after each of the eight rising edges. 100 ps before the next falling edge of CLK, every node must hold the value clocked in. 100 ps before the next rising edge, or before the end of the run after the last edge, the slave nodes must still hold that value and the master nodes the value of D. mb and sb hold the value itself, and m and s its inverse, as identicalvoter/models/capture.py gives them for every judge of the project. A node holds a value when it lies within 10 % of vdd of that value's rail. The bench prints `following`, the number of copies whose nodes pass all 64 of their judgements, and the number of judgements that each copy misses. The specification row copies_dfftmr asks for 3 at both corners. The results are listed below, from `signoff run signoff/identicalvoter.toml` at commit d5840c0.

========  =========  ===========  ===========  ===========
corner    following  misses, x1   misses, x2   misses, x3
========  =========  ===========  ===========  ===========
tt        3          0            0            0
ss        3          0            0            0
========  =========  ===========  ===========  ===========

The fault d_cut_one_copy, tests/faults/d_cut_one_copy.patch, leaves out the Via2 that joins the band track of the buffered D, db, to the tap of copy x3. It is planted in the recipe, cells/idv_dfftmr_1.py, so the schematic is untouched and the layout is generated again. The input inverter of x3 then takes its gate from an open net. In the same run, following was 2 at both corners. x3 missed 34 of its 64 judgements at tt and at ss, and x1 and x2 missed none, so spec:copies_dfftmr catches the fault.

The copy spacing is the least distance between the diffusions of storage nodes of two different copies, which the specification asks to be at least 2 um as a stretch row. identicalvoter/layout/spacing.py measures it from the GDS. klayout.db extracts the connectivity of the source and drain diffusion, GatPoly, Metal1, Metal2 and Metal3 through their contacts and vias, each storage label names the net under it, and the Euclidean distance is taken between the diffusions of every pair of storage nets of different copies. The storage nodes are those that the recipe names in LABELS, and a missing label fails the build. The build of idv_dfftmr_1 at commit d5840c0 measured 4.410 um, between x1_s and x2_m of the abutting copies x1 and x2, against 2.480 um before the input stage was added. The copies are not mirrored, so the clock inverters of x2 face the slave of x1. A scratch build of the same schematic with no edge group at all measured 0.240 um, between x1_s and x2_s, so the clock inverters' edge column is what keeps the copies apart. The upset bench prints the same figure as copy_spacing_um. tests/test_spacing.py compares the measurement with distances worked out on small layouts, one of them 1.999 um.

The register's purpose is to survive a particle strike, which the upset bench upset_dfftmr shows on the netlist that `signoff extract` writes, at tt and ss. It is identicalvoter/studies/upsets.py, which signoff's spec check runs as a command. A strike is the current I(t) = Q (exp(-t/tau_f) - exp(-t/tau_r)) / (tau_f - tau_r), with tau_r = 10 ps and tau_f = 100 ps, drawn from a node at 1 into VSS or driven from VDD into a node at 0. D and CLK reach the cell through sg13g2_buf_1, D from a steady source and CLK from one with 20 ps edges, and Q carries 10 fF. Each run starts every storage node and Q at the value that D writes, writes it again with a rising CLK edge, and checks that every node holds its value 10 ps before the strike. A struck node is upset when its copy's slave output is not within 10 % of vdd of the value clocked in at the next rising edge of CLK.

The critical charge of each of the twelve nodes is searched while its latch holds, 250 ps after the CLK source starts the edge that closes the latch, with D at 1 and at 0. Five halvings of the range from 1 fC to 100 fC on a logarithmic scale resolve it to a factor of 1.155, at each corner on its own. A node that holds at 100 fC, or is upset at 1 fC, is struck once more at that end and reported so, with no critical charge. Each search halves its bracket inside one ngspice session by the level that meas reads, and the bench replays every step from the waveforms and fails when a charge differs from the one that its own judge gives. `qcrit_min_fc` is the greatest charge at which the weakest node held. Every node is then struck at twice the greatest charge that upset a node at the corner, once while its latch holds and once 150 ps and once 50 ps before the CLK source starts the edge that closes its open latch, each with D at 1 and at 0. The strikes on the masters while CLK is low are the case of finding F1 of the Design review of the architecture, and both open-latch strikes lie inside the last 300 ps of the phase at the cell's CLK pin, which the bench checks in every run. `single_q_flips` counts the 72 single strikes after which Q crosses half of vdd. The same strike on the same node of two copies at once, for every pair of copies, every node and both values of D, gives 24 double strikes, and `double_q_flips` counts those that change Q. The bench also prints `copy_spacing_um`, measured on the cell's GDS as above. The results are listed below, from `signoff run signoff/identicalvoter.toml` at commit 8a25882, and doc/reports/upsets_dfftmr.md gives every node.

============================================  ================  ================  =====================
figure                                        tt                ss                specification
============================================  ================  ================  =====================
least charge at which a node held             13.3 fC           5.62 fC           at least 5 fC, stretch
least charge that upset a node                15.4 fC           6.49 fC
greatest charge that upset a node             56.2 fC           48.7 fC
charge of the single and double strikes       112 fC            97.4 fC
single strikes that changed Q                 0 of 72           0 of 72           none
double strikes that changed Q                 24 of 24          24 of 24          at least 1
copy spacing                                  4.410 um          4.410 um          at least 2 um, stretch
runs and ngspice core-minutes                 216, 1.84         216, 1.75
============================================  ================  ================  =====================

The weakest nodes are m and sb of every copy. Each is held only through a keeper inverter and a feedback switch of the least contacted width while its latch holds, and at tt either stored value held up to 13.3 fC. At ss sb storing 1 is the weakest, at 5.62 fC held and 6.49 fC upset, so the stretch row upset_dfftmr_qcrit is met with 12 % in hand. mb and s, the outputs of the forward inverters, held 27.4 fC to 48.7 fC. Every double strike changed Q, as the specification expects of two upset copies, and these strikes are failures of the register. A master struck while CLK is low upset its own copy in 18 of 24 strikes at both corners, and no strike reached another copy or Q. The strikes are on the copies' storage nodes. A strike on the shared input buffer shortly before the capture edge acts as a glitch on D and is captured by all three copies, as a glitch from the driving logic is.

The fault voter_input_shorted, tests/faults/voter_input_shorted.patch, takes the output of copy x1 on the gates of the voter's second input as well as on those of its first, so that copy x2 drives nothing, and the layout is generated again. In the same run of commit 8a25882 the faults check rebuilt and extracted the cell and found 23 single strikes at tt and 18 at ss that changed Q, so spec:upset_dfftmr_single catches it. tests/test_upsets.py checks the strike against the step of 0.4 V that 4 fC gives a lone 10 fF capacitor in both senses, and the search against a 100 fF node with no path back, which leaves its band once it has lost 0.12 V, or Q = C V = 12 fC. It also runs the search on nodes that hold at 100 fC and that are upset at 1 fC, and strikes x1_m with 112.5 fC 50 ps before the CLK source rises on two schematics. On the earlier register of tests/cases/dfftmr_unbuffered.spice, whose D drove the three master switches, Q flips, and on this cell's schematic it does not. The same search of x1_m on the schematic takes the same decisions under the bench's ngspice options, trtol of 7 and a largest step of 20 ps, as under the arcs decks' trtol of 0.15 and 5 ps.

The cell is compared with the kit's flip-flop sg13g2_dfrbp_1, with its RESET_B held high, by identicalvoter/studies/compare_flipflop.py, which `make compare` runs on the netlists that `signoff extract` writes. Setup and hold are searched by bisection to 2 ps, and a point passes for idv_dfftmr_1 only when the master and slave storage nodes of all three copies hold the new value and each copy's slave output settles at most 1.1 times later than with D far from the edge. The rule is identicalvoter/models/capture.py. A setup is named by the D edge before CLK and a hold by the D edge after it, as in the Liberty. The capacitance of D is the charge that D draws on an edge of 50 ps, divided by the supply, with CLK held low and with CLK held high. The main figures are listed below, at a clock and data slew of 50 ps and a load of 10 fF, from doc/reports/flipflop_vs_kit.md, written by `python -m identicalvoter.studies.compare_flipflop` at commit 4908007, which gives the other slews and loads and the method. Leakage is read after each state has stood for 4 us, as in the Liberty.

============================================  ========  ==========  ========  ==========
figure                                        tt, cell  tt, kit     ss, cell  ss, kit
============================================  ========  ==========  ========  ==========
CLK to Q rise                                 216 ps    202 ps      353 ps    310 ps
CLK to Q fall                                 220 ps    197 ps      346 ps    309 ps
setup, D rising                               206 ps    161 ps      341 ps    274 ps
setup, D falling                              184 ps    147 ps      307 ps    245 ps
hold, D rising                                -155 ps   -20.7 ps    -251 ps   -22.7 ps
hold, D falling                               -109 ps   -36.3 ps    -173 ps   -48.0 ps
energy per clock cycle, Q unchanged           74.3 fJ   23.0 fJ     60.6 fJ   18.7 fJ
energy per clock cycle, Q toggling            168 fJ    54.9 fJ     138 fJ    44.5 fJ
capacitance of D, CLK low and CLK high        2.49 fF   2.05 fF     2.42 fF   2.00 fF
capacitance of D in the Liberty               2.49 fF   1.55 fF     2.42 fF   1.46 fF
leakage, mean of four states                  1114 pW   520 pW      5896 pW   2626 pW
area                                          169 um2   52.6 um2    169 um2   52.6 um2
============================================  ========  ==========  ========  ==========

The cell is 1.07 to 1.14 times slower from CLK to Q than the kit's flip-flop at 50 ps and 10 fF, and 1.03 to 1.16 times over all the report's points. Its energy per clock cycle with D steady is 3.24 times the kit's at tt and 3.23 times at ss, and the capacitance of D in the Liberty is 1.60 and 1.65 times the kit's. The specification of the re-sizing asks for at most 1.2, 3.3 and 2 times, a hold of at most 20 ps and an area of at most 170.55 um2, and every figure meets it. The input stage delays D by three inverter stages, so the setup is 37 ps to 66 ps longer than the kit's and the hold 72 ps to 229 ps shorter. The clock network still switches about 23.7 fF of wire, the sum of the capacitors on CLK, cn and cp in the extracted netlist, against 28.6 fF before the re-sizing. One CLK to Q point and the setup of the kit's cell for D rising are checked against decks of their own in tests/test_compare_flipflop.py, the energy against the 72 fJ that a stand-in of 50 fF switched capacitance draws per cycle, and the capacitance of D against a stand-in whose D meets 20 fF through a switch only while CLK is low.

The timing and power views of the cell are lib/tt/identicalvoter_tt.lib, lib/ss/identicalvoter_ss.lib and verilog/idv_dfftmr_1.v. identicalvoter/models/sequential.py characterises the cell on the netlist that `signoff extract` writes, and `make lib` runs it beside the voters. Its ff group stores D on the rising edge of CLK, and Q is IQ. Every run first writes the starting state with a CLK pulse of 20 ps edges and 0.6 ns high, before the edge that it measures. The tables of the cell are listed below.

==================================  ============================================  =====================================================
table                               index                                         content
==================================  ============================================  =====================================================
CLK to Q delay and transition       clock slew by load                            6 by 6, rise and fall
internal power of Q, related CLK    clock slew by load                            6 by 6, the whole energy of a clock edge that toggles
                                                                                  Q, less the load's C V^2 when Q rises
setup and hold of D                 data slew by clock slew                       2 by 2, D rising and falling
min_pulse_width of CLK              none                                          scalar, high and low
internal power of CLK               clock slew                                    one group for each state of D and Q before the edge,
                                                                                  and the mean of the two that leave Q unchanged
internal power of D                 data slew                                     with CLK low and with CLK high
leakage                             state                                         CLK, D and Q at each level, eight states
==================================  ============================================  =====================================================

The clock slews are 0.0186, 0.04, 0.09, 0.22, 0.35 and 0.5 ns, and the loads are the library's six from 1 fF to 300 fF. The constraint tables take data and clock slews of 0.0186 and 0.5 ns at a load of 4 fF. CLK and D both have a max_transition of 0.5 ns, so that no run needs a longer ramp. A clock edge that leaves Q unchanged draws its energy from CLK's groups when D&Q and when !D&!Q. An edge that toggles Q has its whole energy in Q's table, so the groups when D&!Q and when !D&Q carry zero rise power, as the kit's flip-flops do, and their fall power is that of the falling edge that opens the master to the other value. Leakage is the power that every source delivers after the state has stood for 4 us, because nodes that float behind an open clocked inverter settle slowly.

Setup, hold and pulse width are found by bisection over fixed brackets, from -0.3 ns to 0.7 ns for setup, from -0.45 ns to 0.55 ns for hold and from 0.04 ns to 0.6 ns for pulse width, halved nine times to 2 ps. In a hold run D takes the captured value 1.5 ns before CLK, so that both of its edges fit at the slowest data slew. A pulse width is searched with CLK edges of 50 ps, the slew at which signoff's arcs check judges the scalar, and a pulse narrower than its edges is cut where they meet. With edges of 0.0186 ns the least CLK high pulse came out at 75 ps at tt, and the arcs check found the cell failing at 80.48 ps with 50 ps edges. A point passes only when the master and slave storage nodes of all three copies hold the captured value at the end of the run, and each copy's slave output settles at most 1.1 times later than in the run at the top of the bracket, which is far from the window. A search whose top fails or whose bottom passes stops with an error. A setup is named by the D edge before CLK and a hold by the D edge after it. A pulse width is the greater of the widths that capture 0 and 1. The main figures are listed below, from `make lib` at commit 4908007.

============================================  ==========  ==========
figure                                        tt          ss
============================================  ==========  ==========
CLK to Q rise, 0.0186 ns slew, 4 fF           183.8 ps    309.7 ps
CLK to Q fall, 0.0186 ns slew, 4 fF           191.6 ps    309.3 ps
setup, D rising, 0.0186 ns slews              205.9 ps    342.6 ps
setup, D falling, 0.0186 ns slews             186.3 ps    309.4 ps
hold, D rising, 0.0186 ns slews               -151.2 ps   -246.9 ps
hold, D falling, 0.0186 ns slews              -106.3 ps   -170.7 ps
least CLK high pulse                          93.6 ps     135.2 ps
least CLK low pulse                           200.8 ps    332.0 ps
CLK capacitance                               11.0 fF     10.8 fF
D capacitance, CLK high and CLK low           2.49 fF     2.42 fF
leakage, mean of eight states                 1187 pW     6345 pW
============================================  ==========  ==========

In `signoff run signoff/identicalvoter.toml` at commit 4908007, the logic, liberty and arcs checks of idv_dfftmr_1 passed at tt and ss. The characteriser's CLK to Q, setup, clock energy and leakage are checked on a one-copy stand-in, tests/cases/sequential_standin.spice, which stores the inverse of D behind an input inverter as the cell's copies do, in tests/test_sequential.py, against a deck that measures CLK to Q with meas, three runs of a deck of its own around the setup, the 72 fJ that 50 fF of switched capacitance draws on each fall of CLK, and an operating point of the same state.

The characterisation of the cell took the counts below at each corner, as `make lib` printed them at commit 4908007 on eight cores. A session is one ngspice process and a run is one analysis.

======  ========  ====  ============
corner  sessions  runs  core-minutes
======  ========  ====  ============
tt      239       336   12.91
ss      239       336   12.88
======  ========  ====  ============

Section 10 of the architecture counts 1,050 runs and 35 core-minutes for the three flip-flops at both corners, or about 350 runs and 11.7 core-minutes for each. idv_dfftmr_1 alone takes 672 runs and 25.8 core-minutes. Its 20 searches of eleven runs at each corner take 440 of the runs, and the lever of section 10 that cuts each search to four steps is not taken.

6. idv_tfilt_s_1
================

idv_tfilt_s_1 is the short transient filter. It removes a single pulse on A that is shorter than the stated width, so that a glitch on a reset or asynchronous line does not reach the logic behind it. An input inverter makes ab from A, and a delay line of four inverters makes abd, a delayed copy of ab. The guard stage is a stack of two NMOS and a stack of two PMOS. ab gates the devices at the rails and abd the devices next to the guard node g, so g changes only when ab and abd agree. A weak PMOS keeper, gated by the buffered node gb, holds g high while the guard is off, as the level restorer of section 10.5.2 of the textbook chapter on digital CMOS logic circuits does. Two inverters buffer g to X. A pulse on A that is shorter than the delay of the line has ended before abd follows it, so the two inputs of the guard never agree on the new level and X does not move. A burst of such pulses whose gaps are short against the width is not removed, because the delay line does not pass the gaps, and it reaches X as one level. The schematic is cells/idv_tfilt_s_1.spice and the behavioural model, a buffer, is cells/idv_tfilt_s_1.v.

The devices are listed below. All of them are sg13_lv_nmos and sg13_lv_pmos of 0.13 um length, and the cell has 29 transistors. A stack is given as the number of devices in series and the width of each. The gate-capacitance loads are NMOS whose source and drain are on VSS.

============================  ======================  ====================  ==============
stage                         devices                 NMOS                  PMOS
============================  ======================  ====================  ==============
input inverter                XN0, XP0                0.42 um               0.64 um
delay line, stages 1 to 4     XN1 to XN4, XP1 to XP8  0.72 um               2 x 0.72 um
gate-capacitance loads        XC2 to XC5              0.72 and 0.61 um on
                                                      d2, 0.72 um on d3,
                                                      0.61 um on abd
guard stage                   XN5, XN6, XP9, XP10     2 x 0.72 um           2 x 0.64 um
keeper                        XP11 to XP13                                  3 x 0.64 um
output buffer                 XN7, XP14, XN8, XP15    0.72 um               1.12 um
============================  ======================  ====================  ==============

The stated widths are 400 ps at tt and 600 ps at ss, a ratio of 1.5, while a delay line of minimum-length inverters grows about 1.63 times from tt to ss. The delay line therefore takes most of its delay from rising edges through its stacked PMOS, and the gate-capacitance loads add to it. In scratch ngspice runs of single stages on the schematic, whose decks are not kept, the rising edge of a stacked PMOS stage slowed 1.55 to 1.57 times from tt to ss and the edges of a plain inverter 1.57 to 1.65 times, and the rising edge of a stage loaded by NMOS gates 1.52 to 1.53 times. A gate load holds less charge until its channel forms, which comes later in a rising edge at ss, where the threshold is higher and vdd lower. The delay line uses stacks of minimum length, because long gates do not fit the generator's gate pitch. On the extracted cell the width grows about 1.61 times, and the sizes set it near the middle of the window that leaves 20 ps to every limit at both corners, 380 to 398 ps at tt.

The width moves with the placement and routing of the delay line. The schematic of commit d5ac6e5 was placed at 34 sites by the generator of commit 5d3d56b and at 33 sites by that of commit d5ac6e5, and scratch runs of the bench on the two extracted layouts gave tt widths of 390.2 ps and 409.8 ps for the high pulse. The second failed the upper limit at ss with 660.1 ps. Eleven trial schematics were then built by the generator of commit d5ac6e5, one of which found no placement within its conflict limit. The one kept has one gate load fewer and the NMOS of stages 1 and 3 widened from 0.69 um to 0.72 um. Its least margin was the second largest of the trials, 25.6 ps against 26.2 ps, and its two polarities lay 3.4 ps apart at tt against 8.6 ps.

The keeper is sized by the rule of section 10.5.2, which keeps the k of the weak PMOS between one fifth and one third of the k of the device that it fights, here the guard's pull-down. k is k' times W/L, and a stack of equal devices in series counts as one device with W/L divided by their number. The pull-down is two NMOS of 0.72/0.13 um, with an equivalent W/L of 2.77. The keeper is three PMOS of 0.64/0.13 um, with an equivalent W/L of 1.64. A single PMOS as weak would have to be narrower than 0.61 um, the least PMOS width that holds a contact of its own on the generator's rows. The ratio k'n/k'p of the kit's devices is 2.70 at tt, from the currents of one NMOS and one PMOS of 1/0.13 um at 50 mV across the device and full gate drive. The keeper's k is therefore 1.64 / (2.70 x 2.77) = 0.219 times that of the pull-down, or about one in 4.6. The two stacks simulated as drawn give 0.231. Both figures come from tests/test_filters.py::test_keeper_ratio, run at commit 1f53f32, which fails when either lies outside one fifth to one third or when they differ by more than 20 %. The keeper and the pull-down have not changed since.

The pins are listed below, with the capacitance of A from the Liberty of `make lib` at commit fc5bae9.

=====  =========  =========================================================================
pin    direction  function
=====  =========  =========================================================================
A      input      input, 3.1 fF at tt
X      output     A, with a single pulse shorter than the stated width removed, at 5 fF on X
VDD    supply     1.2 V rail
VSS    ground     0 V rail
=====  =========  =========================================================================

The cell is 15.84 um wide, 33 sites, for an area of 59.875 um2, from its build report at commit fc5bae9, the same area as before the re-sizing. Its delay line is routed with the Metal2 band of section 4, so the cell has Metal2. Its LEF gives the Metal2 strap of X as part of the pin X and the rest of its Metal2 as an obstruction. The A to X delay at an input slew of 0.0186 ns and a load of 4 fF is 0.512 ns rising and 0.490 ns falling at tt, and 0.821 ns and 0.783 ns at ss, from the Liberty of `make lib` at commit fc5bae9.

The bench tfilt_s applies one pulse at a time to A with 20 ps edges, with 5 fF on X, to the netlist that `signoff extract` writes. A pulse's width is taken at half of vdd on A. Pulses of 0.9 and 1.1 times the stated width are applied in both polarities. blocked is 1 when no short pulse moves X by more than 10 % of vdd from its idle level, and passed is 1 when every long pulse moves X by more than 90 %. A bisection then finds for each polarity the least pulse that moves X across half of vdd, between a pulse of 20 ps and three times the stated width, to 1 ps. The bench is a command, identicalvoter/studies/filters.py, which writes its decks around benches/tfilt_s.sp because the search runs ngspice again for every pulse. The results of `make signoff` at commit fc5bae9 are listed below. A high pulse starts from A low, and a low pulse from A high.

======  ===========  ===================  =======  ======  ==================  ==================
corner  stated       limits               blocked  passed  width, high pulse   width, low pulse
======  ===========  ===================  =======  ======  ==================  ==================
tt      400 ps       360 ps to 440 ps     1        1       385.6 ps            389.0 ps
ss      600 ps       540 ps to 660 ps     1        1       621.0 ps            623.6 ps
======  ===========  ===================  =======  ======  ==================  ==================

The limits are 0.9 and 1.1 times the stated width, between which the measured width must lie. The smallest margin to a lower limit is 25.6 ps, or 7.1 %, for the high pulse at tt. The smallest margin to an upper limit is 36.4 ps, or 5.5 %, for the low pulse at ss. The ratio of the ss width to the tt width is 1.610 for the high pulse and 1.603 for the low pulse. The stated widths hold with 5 fF on X. A heavier load lengthens the least pulse that reaches X. In scratch runs on the netlist that `signoff extract` wrote at commit f2dc869, whose decks are not kept, a pulse of 1.1 times the stated width did not move X across half of vdd with 200 fF or with the Liberty's max_capacitance of 300 fF, at tt and ss. A large net is therefore driven from X through a buffer.

The fault delay_line_bypassed, tests/faults/delay_line_bypassed.patch, gates the guard's inner devices by ab instead of abd, and the layout is generated again from that schematic. In the same run it made blocked 0 at both corners, and the bench found widths of 145.9 ps and 137.8 ps at tt and 239.5 ps and 221.2 ps at ss, so spec:tfilt_s_blocked catches it.

A filter has the function and pins of sg13g2_buf_1, so a flow could remove it, swap it or insert it. The Liberty therefore gives it the footprint idv_tfilt_s, which no kit cell has, and marks it dont_use. The ihp-sg13g2 platform sets MATCH_CELL_FOOTPRINT, so that repair steps swap a cell only for one of the same footprint, and dont_use keeps every repair step from inserting a filter. A flow must also apply set_dont_touch to every filter instance before its floorplan step, because remove_buffers, which the floorplan and global placement steps call, treats a filter as a buffer. In OpenROAD this is the command below, which the shuttle block of section 7 runs from block/dont_touch.tcl.

::

    set_dont_touch [get_cells -hierarchical -filter "ref_name == idv_tfilt_s_1"]

global_connect, which the platform's power grid step calls, leaves out every instance that is dont_touch, so the supply pins of a filter stay unconnected and the block fails LVS. The hook therefore joins the supply pins with add_global_connection and global_connect before it sets dont_touch.

7. Shuttle test block
=====================

The shuttle test block, shuttle in block/shuttle.v, places and routes the row cells with OpenROAD-flow-scripts on the kit's stock ihp-sg13g2 platform. `make block` runs the flow into build/block, and `make test` runs it after `make lib` and before the sign-off. The flow takes the LEF and GDS of build/ and the project's Liberty of build/lib, and its settings are in block/config.mk. The contents of the block are listed below.

===============================  ==============  =====  ==========================================================
part                             cell            count  connection
===============================  ==============  =====  ==========================================================
ring, first stage                idv_mai3_1      1      A from the last stage, B from ring_enable, C tied low
ring, other stages               idv_mai3_1      10     A from the stage before, B tied high, C tied low
ring output buffer               sg13g2_buf_1    1      from the last stage to ring_out
register chain                   idv_dfftmr_1    32     chain_d to chain_q, each Q to the next D, CLK on chain_clk
voter                            idv_maj3_1      1      vote_a, vote_b and vote_c to vote_y
filter                           idv_tfilt_s_1   1      filter_a to filter_x
===============================  ==============  =====  ==========================================================

The platform's settings are kept, tracks and MATCH_CELL_FOOTPRINT included. block/config.mk sets only the design's files, the project's views, a core utilisation of 30 %, a placement density of 0.6 and the hook PRE_FLOORPLAN_TCL, block/dont_touch.tcl. The hook sets dont_touch on the filter and on the ring's stages and output nets, so that the ring bench finds the wires that each stage drives as routed. The flip-flops are left free, because clock tree synthesis must move their CLK pins. The clock chain_clk has a period of 5 ns in block/shuttle.sdc, and the voter and filter paths are bounded to 2 ns. Kit cells are added by the flow only for the clock tree, the ties, the port buffers and the fill.

After the flow, identicalvoter/block/instances.py compares the project's instances of the synthesised netlist with those of the routed one, by instance name and master, and fails on any difference. block/early_drc.tcl then runs the flow's detailed routing again from its global route, with the flow's settings, to the end of its third pass, and writes the violations left at that point and the pin shapes of every idv_dfftmr_1. identicalvoter/block/early_drc.py first compares the violations that the rerun left after each of its three passes with those of the flow's own log, and fails if they differ, since the report would then belong to another routing. It then fails if a violation names a register among its sources or lies within 0.5 um of one of its pin shapes on any layer. With the cell of commit 81e0be6, whose pads of D and CLK were obstructions, the flow's router left 82, 9 and 10 violations after its first three passes, and 9 of the last 10 lay at a register's pins. In `make block` at commit 4908007 it left 40, 7 and 0, so none lies at a register's pins. Both runs used the 32 registers of the block and the flow's own settings. tests/test_early_drc.py checks the judge with violations 0.49 um and 0.51 um from a pin, with a register named as a source, and with a rerun whose second pass differs from the flow's in either order. identicalvoter/block/slack.py then times the routed netlist with OpenSTA, the kit's Liberty and the project's at each corner, with the routed parasitics. signoff's routed check runs the kit's DRC deck and LVS on the routed GDS. The results are listed below, from `make block` and `signoff run signoff/identicalvoter.toml --only routed,spec` at commit 71bac55.

=====================================  ===========================
figure                                 value
=====================================  ===========================
die area                               27,927 um2
core area                              16,903 um2
core utilisation                       32.1 %
project instances kept                 45 of 45
worst setup slack, tt and ss           1.518 ns and 1.217 ns
worst hold slack, tt and ss            0.256 ns and 0.407 ns
routed check                           no DRC violation, LVS match
=====================================  ===========================

The ring bench, identicalvoter/studies/ring.py, simulates the ring from the netlist of idv_mai3_1 that `signoff extract` writes, with the resistors and capacitors of the ring's nets from the routed SPEF. A coupling capacitor to another net of the ring joins the two nets, and one to any other net goes to ground. The last stage also drives the kit's sg13g2_buf_1 from its SPICE netlist. The enable rises at 0.5 ns, and the period is the mean of the last four periods of the first stage's output within 30 ns. The prediction is 2N t_p, the sum of the rise and fall delays of every stage, from the arc A to Y when B&!C of the project's Liberty of the corner. Each stage's load is its net's wire capacitance and the capacitance of the pins on it, and its input slew is the output slew of the stage before, found by iterating round the ring to a fixed point. The bench prints period_error_pct, the distance of the prediction from the simulated period as a share of it, which the specification row ring_period holds within 5 %. The results of the same run are listed below.

======  ==============  ===============  =================
corner  period          predicted        period_error_pct
======  ==============  ===============  =================
tt      2.431 ns        2.371 ns         2.48
ss      3.970 ns        3.852 ns         2.95
======  ==============  ===============  =================

The fault ring_delay_halved, tests/faults/ring_delay_halved.py, halves the A to Y delay tables of idv_mai3_1 in the built Liberty of both corners. With the fault's build run on build/lib at commit 71bac55, `signoff sim signoff/identicalvoter.toml ring --corner tt` gave a prediction of 1.185 ns against the simulated 2.431 ns, an error of 51.2 %, so spec:ring_period catches it. tests/test_ring.py checks the prediction against hand calculations of a three-stage ring, one with constant slews and one at the fixed point of slews that depend on each other.

A user's flow keeps the project's instances with the platform's MATCH_CELL_FOOTPRINT and the hook below before the floorplan step, as block/dont_touch.tcl has it.

::

    add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
    add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
    global_connect
    set_dont_touch [get_cells -hierarchical -filter "ref_name == idv_tfilt_s_1"]

