==============
Replica timing
==============

1 Design
========

A read is timed by a replica bitline RBL cut to h = 2 rows, with both of its
replica cells on the replica word line RWL (K = 2). RWL is driven by the same
row_nor and wl_driver as a data row, with both predecode inputs tied low, so
it rises within 4 ps of the selected word line at every corner run. A PMOS of
0.3 um, gated by CLK_D, precharges RBL while CLK_D is low.

The detector is a NOR2 of RBL and WE_Q in replica_detect. Its output DONE
rises when RBL falls through the trip point and stays low in a write. Two
inverters drive SAE from DONE, and DONE ends WLEN through the WLEN gate, so
the word line and RWL fall. RBL stays discharged until CLK_D falls, which holds
DONE and SAE for the rest of the phase.

The detector devices and their DC trip points are listed below. The trip was
taken from a DC sweep of the detector alone with WE_Q low.

==========  =====  ======  ================================
Device      Type   W (um)  Purpose
==========  =====  ======  ================================
MND1        nmos   0.5     RBL pull-down of DONE
MND2        nmos   0.3     Holds DONE low in a write
MPD1, MPD2  pmos   2.4     Series stack, sets the trip
MPRE        pmos   0.3     RBL precharge, gate CLK_D
==========  =====  ======  ================================

==========================  ==========  ========
Corner                      Trip (V)    Of VDD
==========================  ==========  ========
typ, tt, 1.20 V, 25 C       0.656       0.55
sf, 1.08 V, -40 C           0.613       0.57
slow, ss, 1.08 V, 85 C      0.586       0.54
fast, ff, 1.32 V, -40 C     0.728       0.55
fs, 1.08 V, 85 C            0.563       0.52
==========================  ==========  ========

2 Choice of h and K
===================

The bitcell delivers about 60 uA at typical, so the bitlines slew at about
3 mV/ps. The fixed delay from the RBL trip to SAE at 50 % is about 140 ps at
typical and 230 ps at slow, because SAE carries about 160 fF of sense
amplifier and latch gates. The split at SAE is therefore set mostly by this
delay and only a little by h. Every choice of h meets the minimum split with a
wide margin, so h and K were chosen for the smallest split, which costs the
least bitline power and access time. Two replica cells also halve the variance
of the replica current.

The table below gives the nominal split of benches/split.sp at sf, -40 C,
1.08 V for several replica columns.

======  ======  ==============  ===============
h       K       Split (mV)      Current ratio
======  ======  ==============  ===============
2       1       523             0.72
6       1       579             0.72
2       2       424             0.72
4       2       440             0.72
8       2       471             0.73
======  ======  ==============  ===============

This sweep used a current ratio of charges from RWL to the RBL trip. The bench
now reports the ratio of peak currents, which is about 0.1 higher.

3 Split figures
===============

The figures below were taken with benches/split.sp, h = 2 and K = 2, on the
schematic netlists of the leaves. Mismatch runs use the kit's mismatch library
of the corner with .option seed set to the seed shown.

=============================  =====  ==========  =============  =============
Corner                         Seed   Split (mV)  Sense errors   Current ratio
=============================  =====  ==========  =============  =============
typ, tt, 1.20 V, 25 C          none   566         0              0.91
typ, tt mismatch               1      526         0              0.84
typ, tt mismatch               2      526         0              0.84
typ, tt mismatch               3      552         0              0.92
sf, 1.08 V, -40 C              none   439         0              0.84
sf mismatch                    1      393         0              0.78
sf mismatch                    2      399         0              0.75
sf mismatch                    3      414         0              0.82
sf mismatch                    4      344         0              0.66
sf mismatch                    5      452         0              0.90
slow, ss, 1.08 V, 85 C         none   487         0              0.89
fast, ff, 1.32 V, -40 C        none   610         0              0.92
fs, 1.08 V, 85 C               none   564         0              0.94
=============================  =====  ==========  =============  =============

The split at fast is 46 % of the supply. The word line falls about 0.3 ns
after SAE, so the low bitline of a read ends between 0.05 V and 0.17 V at
every corner. This costs read power, about 0.4 pJ a read for 16 columns
against 0.08 pJ in the plan, and no function.

4 Read path at slow
===================

The read delays at slow, ss, 1.08 V, 85 C with cap wcs are listed below, from
the same bench. Each delay is taken between 50 % points.

===================================  ==========  ==========
Step                                 Delay (ns)  Budget (ns)
===================================  ==========  ==========
CLK to CLKP, kit buffer              0.145
CLKP to predecode settled            0.49
CLK to flip-flops and predecode      0.63        0.80
CLKP to CLK_D                        0.419
CLK_D to WLEN_N                      0.266
WLEN to word line                    0.248       0.25
CLK_D margin and WLEN to word line   0.40        0.55
Word line to DONE                    0.142       0.45
DONE to SAE                          0.160       0.15
CLK to SAE                           1.328       1.95
===================================  ==========  ==========

WLEN_N falls 0.20 ns after the predecode lines settle at slow and 0.08 ns
after at fast, so a deselected word line stays below 5 mV. DONE to SAE is
10 ps over its line, which the word line to DONE step covers many times over.
