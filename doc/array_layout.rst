============
Array layout
============

1 Design
========

The array is drawn by a Magic Tcl script (layout/sram_array.tcl) under the
kit's ordinary logic rules, with no SRAM rule exceptions. The bitcell is
2.60 um wide and 3.18 um tall. Neighbouring cells are mirrored in both
directions, so that each pair of rows shares its bitline contacts and each
pair of columns shares its VSS rail, its VDDA rail and the n-well.

.. image:: array_layout.png

The floorplan is listed below, from the decoder side.

======================  ==========  =============================================
Part                    Width (um)  Contents
======================  ==========  =============================================
Left strap              1.20        Poly to Metal3 word-line straps, WL pins
Columns 0 to 7          20.80       Data cells
Middle strap            1.20        Word-line straps
Columns 8 to 15         20.80       Data cells
Right strap             1.50        Word-line straps, RWL strap
Column 16               2.60        Replica column, rows 0 and 1 active
Column 17               2.60        Dummy column
======================  ==========  =============================================

The bitlines run on Metal2 and end in pins on the bottom edge, which faces the
column periphery. Each column has three Metal2 tracks, listed below from the
VSS edge of the cell. The VSS line between the two bitlines runs the height of
the array and reaches the VSS bus at the top through one Via1, because the
storage nodes hold the Metal1 tracks under it inside the cell.

=======  ==============  ==========================================
Track    Centre (um)     Net
=======  ==============  ==========================================
1        0.75            BL, over the BL contact
2        1.35            VSS shield
3        2.00            BLB, reached from its contact in Metal1
=======  ==============  ==========================================

Each word line is a pair of poly gates, one for each access device, strapped
to a Metal3 line at the three strap columns. The WL pins sit on the left edge,
which faces the decoder. The replica word line RWL and the replica bitline RBL
run on Metal2 to pins on the bottom edge.

The replica column sits inside the pattern, so its devices see the same
neighbours as the data cells. Rows 0 and 1 of it are active replica cells,
with their true node on VSS and their second bitline contact on VDDA. RBL
runs on track 1 up to the contact that rows 5 and 6 share, so rows 2 to 6 add
five off access devices and a shielded wire like a data bitline. Its VSS
line stays at 1.25 um, where the BLB contacts of the cut cells above meet it,
so it is 0.3 um from RBL. That load sets the bitline swing at the replica trip
(section 4). The other rows, and the whole dummy column, are drawn as the cell
but with the pull-up sources on the true node, which is tied to VSS, and with
the word lines and bitlines on VSS. They draw no current from VDDA.

A substrate tie sits on every VSS rail and an n-well tie on every VDDA rail,
in each row, so the farthest N+ area is 1.6 um from a substrate tie against
20 um for LU.b. The ptap implant is 0.30 by 0.70 um, which meets the pSD area
rule of 0.25 um2 once the implant grows around the contact.

The whole bitcell is shown below.

.. image:: bitcell_layout.png

2 Checks
========

signoff/sram_array.toml holds the array alone. Its DRC runs the kit's KLayout
decks and its LVS matches Magic's extraction of the flattened layout with
spice/sram_array.sp. That netlist is typed out by spice/make_array.py, which
writes every data cell's devices flat, so the storage nodes carry the same
names (xcROW_COLUMN_q and _qb) in the schematic and in the extracted netlist.
tools/layout_rules.py measures LU.b and the wide-metal spacing rules on the
same GDS in make check.

3 Extracted capacitance
=======================

Extraction is capacitance only. The wire capacitance of the main nets, from
the extraction of run bl8_array_run (``signoff run signoff/sram_array.toml``),
is given below. Device junctions are in the transistor models and not in
these figures.

================  ==========  ===================================================
Net               Total (fF)  Of which
================  ==========  ===================================================
BL0               10.77       8.09 to VSS, 1.26 to word lines, 0.16 to BLB0
BLB0              13.31       5.51 to VSS, 2.80 to cell nodes, 2.21 to BLB1
WL3               16.75       6.58 to VSS, 3.71 to other word lines
RWL               4.69        2.35 to VSS
RBL               4.79        4.02 to VSS
================  ==========  ===================================================

Before the shield the two lines of a column ran 0.3 um apart with nothing
between them. In the same extraction of the layout of commit f821f48, BL0 had 12.84 fF, of which 8.05 fF was to BLB0 and 2.39 fF
to VSS, and BLB0 had 13.46 fF, of which 0.56 fF was to VSS. In a read or a
write the falling line pulled the floating high line down through that
coupling. The shield takes the field lines between the two bitlines to VSS,
so that 8.05 fF became 0.16 fF, and the shield's own capacitance is
balanced by the wider space on each side of it (0.4 um). Twisting the pair would not have helped, because a twist exchanges
the neighbours of a pair and leaves BL and BLB side by side over the whole
column.

Neighbouring columns still couple, since the BLB tracks of two columns that
share a VDDA edge are 1.0 um apart (2.21 fF) and the BL tracks across a VSS
edge 1.3 um apart (1.69 fF).

The split bench and the write-margin bench carry these loads through the
column slice of spice/array_slice.sp, typed out by spice/make_array.py
--slice. Every coupling but the one inside the pair is taken to VSS there.
The slice values are listed below.

==========================  ==========
Load                        Value (fF)
==========================  ==========
BL to VSS                   10.6
BLB to VSS                  13.2
BL to BLB                   0.16
Word line to VSS            16.8
RWL to VSS                  4.7
RBL to VSS                  4.8
==========================  ==========

4 Bitline swing at the replica trip
===================================

benches/array_swing.sp runs the extracted array alone. The bitlines start
precharged, word line 3 and RWL rise together, and the bench reads the
smallest swing of the 16 main bitlines when RBL falls through 0.55 of VDD,
the middle of the detector's trip over the corners (replica timing, section
1). The detector is not drawn, so its load on RBL is a kit capacitor of
5.8 fF, the charge that its schematic draws over the fall to the trip at typ
(4.8 fF) and 1 fF of wire.

The figures of run bl8_array_run (extracted array) are listed below against
the project row of 100 to 300 mV.

=======  ===========  ==========================
Corner   Swing (mV)   Trip after word line (ps)
=======  ===========  ==========================
typ      161.9        57.8
slow     148.1        90.0
fast     172.4        40.7
=======  ===========  ==========================

With the first shield, 0.3 um from each bitline, and the old replica bitline
over rows 0 to 2, the swing at slow fell from 128.6 to 88.3 mV (run
bl1_swing_mid_slow), because the
falling line no longer had a floating partner in series with its pair
capacitance. A VSS line beside RBL gave 96.3 mV (run bl1_swing_rbl1_slow),
RBL over rows 0 to 4 gave 115.2 mV (run bl1_swing_rbl2_slow), and RBL over
rows 0 to 6 gave 133.2 mV (run bl1_array_run). The shield then moved 0.1 um
away from BL and BLB 0.25 um away from the shield, which lightened both lines
and gives the figures above. The trip comes 24 ps later at slow than before
the shield, and the split at SAE grows, since the high bitline no longer
follows the low one.

5 Restore after a write
=======================

A write takes one line of every column to 0 V, and the precharge restores it
from VDDP in the low phase. With the pair unshielded the floating line fell
with the driven one and gave its charge back through the pair capacitance, so
VDDP supplied only the part to ground. With the shield all of it is to ground,
and the restore draws about twice the charge. The access bench's vddp_drop at
fast, the corner nearest its 5 % limit, is listed below.

==========================================  ============  ======================
Layout                                      Drop (%)      Run
==========================================  ============  ======================
No shield (commit f821f48)                  3.87          bl3_access_fast_before
Shield 0.30 um from each line               5.23          bl3_access_fast
Shield 0.35 um from BL, 0.40 um from BLB    5.03          bl7_access_fast
Shield 0.40 um from BL, 0.45 um from BLB    4.93          bl8_access_fast
==========================================  ============  ======================

A slower fall of PRE_N did not help. With the PRE_N pull-down of
control_logic at 1 um and 0.3 um in place of 3 um, the drop at fast was 5.10
and 5.12 % on the first shield (runs bl6_access_fast_pre1 and
bl6_access_fast_pre03), because the precharge devices saturate as soon as
they turn on.

