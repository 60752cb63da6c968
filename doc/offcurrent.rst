==========================
Device off-current
==========================

1 Measurement
=============

The channel off-current of the sg13_lv devices sets the bitcell and header
sizes against the power-down leakage limit. It was measured with
benches/offcurrent.sp (``make offcurrent``) at the ff process corner, 1.32 V
and 85 C, with the gate at the source, the full supply across drain and
source, and the kit's junction areas. The figures below are from that run on
the schematic devices, one device a point.

======== ======== =========== =========== ============== ==============
L (um)   W (um)   NMOS (nA)   PMOS (nA)   NMOS (nA/um)   PMOS (nA/um)
======== ======== =========== =========== ============== ==============
0.13     0.15     0.53        0.71        3.5            4.7
0.13     0.30     0.53        1.60        1.8            5.3
0.13     1.00     1.88        4.26        1.9            4.3
0.15     0.15     0.72        0.62        4.8            4.2
0.15     0.30     0.79        0.95        2.6            3.2
0.15     1.00     2.69        2.23        2.7            2.2
0.20     0.15     1.57        0.43        10.5           2.9
0.20     0.30     1.77        0.48        5.9            1.6
0.20     1.00     5.41        1.01        5.4            1.0
0.30     0.15     3.46        0.24        23.1           1.6
0.30     0.30     3.72        0.26        12.4           0.87
0.30     1.00     9.91        0.55        9.9            0.55
0.50     0.15     5.54        0.12        36.9           0.81
0.50     0.30     5.55        0.15        18.5           0.51
0.50     1.00     13.1        0.33        13.1           0.33
======== ======== =========== =========== ============== ==============

2 Consequences
==============

The NMOS off-current rises with channel length in this kit, so every NMOS
whose leakage counts is kept at the minimum length of 0.13 um. Narrow NMOS
devices leak about 0.53 nA whatever their width up to 0.3 um. The PMOS
off-current falls steeply with length, so the bitcell pull-up (0.15 um by
0.5 um, 0.12 nA) and the header (0.3 um length) are long devices.

A bitcell holds one off NMOS pull-down, one off PMOS pull-up and, with the
bitlines floating, about one access device's worth of leakage. With the
0.4 um pull-down this is about 1.1 nA a cell, against the 0.9 nA a cell of
the leakage budget. The measured cell and macro figures are given in the
bitcell sizing note and the datasheet.
