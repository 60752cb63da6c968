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
column periphery. Each word line is a pair of poly gates, one for each access
device, strapped to a Metal3 line at the three strap columns. The WL pins sit
on the left edge, which faces the decoder. The replica word line RWL and the
replica bitline RBL run on Metal2 to pins on the bottom edge.

The replica column sits inside the pattern, so its devices see the same
neighbours as the data cells. Rows 0 and 1 of it are active replica cells,
with their true node on VSS and their second bitline contact on VDDA. Row 2
shares its bitline contact with row 1 and adds one off access device to RBL.
The other rows, and the whole dummy column, are drawn as the cell but with the
pull-up sources on the true node, which is tied to VSS, and with the word
lines and bitlines on VSS. They draw no current from VDDA.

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
``signoff extract signoff/sram_array.toml sram_array``, is given below. Device
junctions are in the transistor models and not in these figures.

================  ==========  ==========================================
Net               Total (fF)  Of which
================  ==========  ==========================================
BL0               12.8        8.1 to BLB0, 2.4 to VSS, 1.2 to word lines
BLB0              13.5        8.1 to BL0, 0.6 to VSS
WL3               16.2        6.1 to VSS
RWL               4.7         2.3 to VSS
RBL               1.1         0.5 to VSS
================  ==========  ==========================================

The two lines of a column run 0.3 um apart on Metal2 over the whole array, so
more than half of a bitline's wire capacitance is to its partner. In a read
the falling line pulls the precharged partner down through it, which reduces
the split. The split bench carries these loads as the column slice of
spice/array_slice.sp, with the pair capacitance between the two lines.

4 Bitline swing at the replica trip
===================================

benches/array_swing.sp runs the extracted array alone. The bitlines start
precharged, word line 3 and RWL rise together, and the bench reads the
smallest swing of the 16 main bitlines when RBL falls through 0.55 of VDD,
the middle of the detector's trip over the corners (replica timing, section
1). The detector is not drawn, so its load on RBL is a kit capacitor of
5.8 fF, the charge that its schematic draws over the fall to the trip at typ
(4.8 fF) and 1 fF of wire.

The figures of runs arr_swing_typ, arr_swing_slow and arr_swing_fast
(``signoff sim signoff/sram_array.toml array_swing --corner CORNER``,
extracted array) are listed below against the project row of 100 to 300 mV.

=======  ===========  ==========================
Corner   Swing (mV)   Trip after word line (ps)
=======  ===========  ==========================
typ      136.8        43.2
slow     128.6        66.2
fast     140.9        30.8
=======  ===========  ==========================

Without the detector's load the swing is only 13 to 23 mV, so RBL is set
mostly by the detector's input and not by the cut replica column.
