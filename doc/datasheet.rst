========================
identicalvoter datasheet
========================

1. Library
==========

identicalvoter is a library of triplicated flip-flops, majority voters and transient filters for the IHP SG13G2 process. Its cells fit the rows of the kit's sg13g2_stdcell library and abut the kit's own cells. Each cell is generated in Python from its transistor netlist. OR-Tools CP-SAT orders the transistors for shared diffusion, z3 assigns the Metal1 and Metal2 tracks under the kit's rule values, and klayout.db writes the GDS and the LEF. A solve that ends unsatisfiable, unknown or at its count limit fails the cell, and no default layout is drawn in its place.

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
