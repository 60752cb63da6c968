=========================
Bitcell and column sizing
=========================

1 Bitcell
=========

The bitcell is a 6T cell on VDDA with minimum access devices. Every NMOS
stays at L = 0.13 um, because NMOS off-current in this kit rises with channel
length. The pull-up is a long, narrow PMOS, which keeps it far weaker than the
access device at sf and cuts its off-current. The replica cell uses the same
devices with its true node tied to VSS.

The device sizes are listed below.

=========  ========  ======  ======  ==============================================
Device     Type      W (um)  L (um)  Set by
=========  ========  ======  ======  ==============================================
Access     nmos      0.15    0.13    Minimum size, sets the read current
Pull-down  nmos      0.35    0.13    Read SNM at fs against sleep leakage (section 3)
Pull-up    pmos      0.15    0.50    Write margin at sf, 0.12 nA off at fast, 85 C
=========  ========  ======  ======  ==============================================

2 Figures
=========

The figures below were simulated on the schematic netlist with the 0.35 um
pull-down, each in the signoff run named beside it. Mismatch runs use the kit's
mismatch libraries with seeds 1 to 30, one sample a run, and the corners of the
signoff configuration.

=================================  ===================  =======  ===============================  ================
Figure                             Corner               Samples  Value                            Run
=================================  ===================  =======  ===============================  ================
Read SNM (benches/snm.sp)          typ, 1.08 V          30       155.8 mV worst, 179.5 mV median  lk_snm_all
Read SNM                           slow, 1.08 V         30       168.1 mV worst, 193.0 mV median  lk_snm_all
Read SNM                           fast, 1.08 V         30       146.3 mV worst, 169.3 mV median  lk_snm_all
Read SNM                           sf, 1.08 V           30       200.3 mV worst, 225.7 mV median  lk_snm_all
Read SNM                           fs, 1.08 V           30       106.0 mV worst, 129.7 mV median  lk_snm_fs_pu50
Write (benches/write_margin.sp)    every corner         30 each  0 failures, node 97.9 % worst     lk_wm
Bitline split (benches/split.sp)   sf                   30       162.3 mV worst, 190.2 mV median  lk_split_sf
Bitline split                      slow                 30       171.1 mV worst                   lk_split_slow
=================================  ===================  =======  ===============================  ================

The 0.40 um pull-down of the first cut gave 117 mV worst at fs with the same
seeds, and 1.86 times the access current at tt, 1.2 V with Vgs = Vds. That
current ratio was not measured again. The pull-up delivers 0.19 times the
access current at sf, -40 C, 1.08 V (10.6 uA against 56.6 uA).

A column of 16 cells with floating bitlines leaked 0.91 nA a cell when every
cell stored the same value and 1.07 nA a cell when the column alternated, at
ff, 1.32 V, 85 C with the 0.40 um pull-down (mean VDDA current after 150 us of
transient from a written state). In the alternating column the bitline settles
near VSS, so every cell storing a 1 also leaks through its access device. This
column run was not repeated for 0.35 um. The macro figure is given in
section 3.

3 Trade-off
===========

Read SNM at fs, 85 C sets the pull-down width, and leakage sets it from above.
The alternatives below were run with the same 30 seeds at fs and the same
alternating column at fast, 85 C.

==================  =================  ====================  ================
Pull-down W (um)    Pull-up L (um)     Worst read SNM (mV)   Leakage (nA)
==================  =================  ====================  ================
0.30                0.50               95                    0.88
0.30                0.30               110                   0.99
0.35                0.40               112                   1.01
0.40                0.50               117                   1.07
0.40                1.00               98                    1.03
==================  =================  ====================  ================

A longer pull-up lowers the read SNM, because the node that holds the 1 sags
further while the cell is read. No size meets both 100 mV of read SNM with
margin and 0.9 nA a cell in the alternating pattern.

The cell now has a 0.35 um pull-down with the 0.50 um pull-up, drawn and
extracted. The table below compares it with the first cut in the leakage
bench (``signoff sim signoff/sram16x16.toml leakage --corner fast``, extracted
array, the rest of the macro unchanged) and in the snm bench at fs.

==================  ===============  ====================  ==============  ================
Pull-down W (um)    Pull-up L (um)   Worst read SNM (mV)   Array (nA)      Runs
==================  ===============  ====================  ==============  ================
0.40                0.50             117                   282.8           lk_base
0.35                0.40             112.3                 not run         lk_snm_fs
0.35                0.50             106.0                 257.3           lk_snm_fs_pu50,
                                                                           lk_pd35_pu50
==================  ===============  ====================  ==============  ================

The narrower pull-down saves 25.5 nA in the macro, about 0.1 nA a cell, more
than the column runs above suggested, because an NMOS of this kit leaks about
0.53 nA at any width up to 0.3 um and the off-current above that grows with
width (device off-current note, section 1). The 0.50 um pull-up was kept over
0.40 um, which gains 6 mV of read SNM at fs for about 0.05 nA a cell more
pull-up leakage. The drawn array passed DRC and LVS in the analog configuration
(``signoff run signoff/sram_array.toml``, run lk_array2).

4 Column periphery
==================

The column leaves were checked in a 16-column run of column_io with two cells
a column and 23 fF more on each bitline. It wrote a checkerboard, read it,
wrote the inverse while Q held, and read the inverse at tt, ss and sf.

=============  ===========================================  ====================
Leaf           Figure and condition                         Value
=============  ===========================================  ====================
precharge      Bitline from 0 V to 95 %, ss, 1.08 V, 85 C   0.79 ns
write_driver   WEN to bitline below 0.1 V, sf, -40 C        0.16 ns
sense_amp      Input offset sigma, tt, 16 samples           10.9 mV
sense_amp      Correct decision at 25 mV split              every corner
dout_latch     Q edge 10 to 90 %, 24 fF, ss                 0.16 ns
dout_latch     SAE to Q at 50 %, ss                         0.55 ns
=============  ===========================================  ====================

These figures are of the first leaves. The write driver has since become two
stacks of six devices in all, and its write of a bitcell through the word
line of the write margin bench takes 193 ps at slow against 192 ps before
(runs c7_wd_wm and the CI run of commit f8b5fdb, schematic). The output latch
has become a cross-coupled pair set and reset by NMOS stacks, 16 devices in
all, and its SAE to Q at slow is 439 ps for a rising Q and 515 ps for a
falling Q, against 572 and 561 ps for the latch of NAND gates (a scratch deck
of the latch and one sense amplifier in build/dl7_scratch of a separate
checkout, since removed, schematic, not a project bench).

5 Write on the drawn column
===========================

benches/write_margin.sp writes a 1 into a cell holding 0 and then writes the
0 back, through the precharge, write driver, sense amplifier and word-line
driver of one column. The column is the drawn one: 16 cells on the bitlines,
the wire loads of column 0 and word line 0 from the slice (array layout,
section 3), and the other 15 cells of the row on precharged bitlines. The 15
unselected cells of the column hold q low, so that their access devices leak
the line that floats high in the write of a 1, and a write that upsets one of
them counts as a failed write. The lowest level of the floating high side is
printed with the written node as the word line falls.

The figures of run bl8_wm (30 samples at each corner, schematic leaves with
the extracted wire loads) are listed below.

=======  ========  =================  =====================  ===============
Corner   Failures  Written node (%)   High side lowest (mV)  Write time (ps)
=======  ========  =================  =====================  ===============
typ      0         97.39              1044                   111
slow     0         97.52              944                    196
fast     0         97.32              1127                   69
sf       0         97.58              956                    149
fs       0         97.31              928                    136
=======  ========  =================  =====================  ===============

Before the pair was shielded, the high side fell to 0.52 V at fs through the
8.1 fF between the lines, and the written node to 94.4 %. It now stays above
85 % of VDDA at every corner, so the write driver needs no keeper on the high
side. With the 15 unselected cells holding q high instead, the lowest high
side moved by 0.3 mV at fs and the written node not at all at fs and fast
(run bl4_wm_q1, on the loads of the first shield), since their access devices
leak far too little in 1.5 ns to
matter.

The bench runs trapezoidal integration at reltol 2e-4 with steps up to 50 ps.
Against gear at reltol 1e-4 with 5 ps steps over the same 30 samples at fs,
the corner of the lowest written node (run bl8_wm_gear), the written node
moved from 97.295 to 97.313 %, the high side by 0.3 mV and the longest write
time from 138.8 to 135.7 ps. The same check at fast and fs on the loads of
the first shield gave 0.04 % at most (run bl4_wm_gear). A corner of 30
samples takes 31 to 35 CPU s of analysis and 46 to 51 s in all (run bl8_wm),
against 157 s of analysis with gear.
