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
Pull-down  nmos      0.40    0.13    Read SNM at fs, 1.86 times the access current
Pull-up    pmos      0.15    0.50    Write margin at sf, 0.12 nA off at fast, 85 C
=========  ========  ======  ======  ==============================================

2 Figures
=========

The figures below were simulated on the schematic netlist. Mismatch runs use
the kit's mismatch libraries with seeds 1 to N, one sample a run.

===============================  =========================  =======  ===========================
Figure                           Condition                  Samples  Value
===============================  =========================  =======  ===========================
Pull-down to access current      tt, 1.2 V, Vgs = Vds       1        153 uA to 82 uA, 1.86
Pull-up to access current        sf, -40 C, 1.08 V          1        10.6 uA to 56.6 uA, 0.19
Read SNM (benches/snm.sp)        typ, 1.20 V, 25 C          30       178 mV worst, 200 mV median
Read SNM                         tt, 1.08 V, 25 C           30       165 mV worst, 187 mV median
Read SNM                         sf, 1.08 V, -40 C          30       208 mV worst, 231 mV median
Read SNM                         ss, 1.08 V, 85 C           30       177 mV worst, 200 mV median
Read SNM                         fs, 1.08 V, 85 C           30       117 mV worst, 139 mV median
Read SNM                         ff, 1.32 V, -40 C          30       179 mV worst, 201 mV median
Write (benches/write_margin.sp)  sf, 1.08 V, -40 C          10       0 failures, flip 145 ps worst
Sleep leakage per cell           ff, 1.32 V, 85 C           1        0.91 nA, 1.07 nA
===============================  =========================  =======  ===========================

The leakage is the mean VDDA current of one column of 16 cells with the word
line low and both bitlines floating, taken after 150 us of transient from a
written state. The lower value holds when every cell of the column stores the
same value. The higher value holds when the column alternates, because the
bitline then settles near VSS and every cell storing a 1 also leaks through
its access device.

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
