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
the leakage budget. The 0.35 um pull-down now used saves about 0.1 nA a cell
in the macro. The measured cell and macro figures are given in the bitcell
sizing note and the datasheet.

3 Kit cells
===========

Every cell on VDD was measured at the same corner in one ngspice run of the
cells alone, benches/cell_leakage.sp (``make cell-leakage``), with each cell
on its own supply source and every input state applied. Flip-flops and latches
take their state from a clock or gate pulse, after which D is moved where the
state asks for it, and the current is averaged from 30 to 40 ns and again from
1.9 to 2 us. The full table of 114 states is printed by the run. The kit cells
move by at most 1.2 nA between the two windows, and their sleep states in the
macro by at most 0.3 nA, so the table below gives the first window. The clock
gate is given from the second, because its falling enable pushes its stack
nodes below VSS and they take microseconds to recover (8.4 nA asleep in the
first window). The summary below gives the range over the
states of each cell and, for the cells of the power controller, the state they
hold while asleep.

=============== ============ ============ ===================================
Cell            Least (nA)   Most (nA)    Sleep state in the macro (nA)
=============== ============ ============ ===================================
inv_1           1.4          4.7          input 0: 1.4
nor2_1          1.3          4.8          inputs 1 1: 1.3
nor2b_1         2.5          8.5
nand2_1         0.5          9.3          inputs 0 0: 0.5
nand2b_1        2.3          10.6
nand3_1         0.4          14.0
nor3_1          0.8          4.9
a21oi_1         1.9          7.8          inputs 1 1 1: 2.0
o21ai_1         1.0          5.0          inputs 1 1 1: 3.3
and2_1          5.3          8.9
or2_1           2.5          6.9
a21o_1          3.3          8.6
mux2_1          8.0          13.1
buf_1           5.1          5.9
tiehi, tielo    0.4          0.4
dfrbpq_1        18.9         30.2         Q 0, D 0, clock low: 20.7; Q 1, D 1: 26.2
dlhq_1          14.9         21.7
dllrq_1         14.7         21.5         open, D 0: 17.4
dlhrq_1         14.9         21.7
clock_gate      3.2          10.9         PD and SLEEP high: 3.2
=============== ============ ============ ===================================

A flip-flop leaks most when D differs from Q (26 to 30 nA), and the AND, OR and
multiplexer cells leak 5 to 13 nA in almost every state, because they hold an
inverter and an output stage. A NAND gate with its inputs low leaks least, 0.4
to 0.5 nA, since its off pull-down is a stack, and a NOR gate least with its
inputs high. The next-state gates of the sequencer are therefore placed by hand
in forms whose sleep inputs give those states, and the sleep state keeps D
equal to Q in every flip-flop (power-down sequencer note, section 6).

The header leaf was run in the same deck, asleep with VDDP held at 0 V and
awake with VDDP at VDD. Its figures are given in the header sizing note.
