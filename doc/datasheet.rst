=====================================
sram16x16 datasheet
=====================================

1 Description
=============

sram16x16 is a single-port synchronous SRAM of 16 words by 16 bits on IHP
SG13G2, built from sg13_lv devices only. One word is one row, so there is no
column multiplexer. All inputs are sampled on the rising edge of CLK. CLK high
is the access phase and CLK low the precharge phase.

A replica column times every read. Two replica cells on a replica bitline cut
to two rows discharge it ahead of the data bitlines, and a detector on the
replica bitline ends the word line and fires the sense amplifiers. In
power-down a PMOS header removes the periphery rail VDDP while the array stays
at full supply on VDDA, the word lines are clamped low and the bitlines float.
A sequencer on the always-on supply VDD orders entry and wake-up.

2 Ports
=======

The macro has the ports below.

========= ====== ================================================================
Port      Dir    Description
========= ====== ================================================================
CLK       in     Clock, 100 MHz, 40 to 60 % duty; runs in power-down
CE        in     Access enable, taken only while READY is high
WE        in     High for a write, low for a read
A[3:0]    in     Row address
D[15:0]   in     Write data
Q[15:0]   out    Read data, held until the next read, low in power-down and
                 after wake-up
PD        in     Power-down request, sampled on CLK, level sensitive
RST_N     in     Asynchronous reset of the sequencer, active low
READY     out    High when accesses are accepted, changes after a falling edge
VDD       supply 1.08 to 1.32 V, always-on logic and header source
VDDA      supply Array supply, equal to VDD in operation
VSS       supply Ground
========= ====== ================================================================

3 Operation
===========

3.1 Read and write
------------------

Kit flip-flops on VDDP take A, CE, WE and D on the rising edge. The data
flip-flops are clocked only in writes, through a kit clock gate that latches
WE while CLK is low. The CE flip-flop takes CE and READY, so an access starts
only on an edge at which READY is high. A delay matched to a flip-flop and a predecoder gives CLK_D,
and the word line rises on CLK_D. PRE_N turns the precharge off at the edge,
so the bitlines float until the word line rises. In a read the replica
bitline falls through the detector's trip point, DONE ends the word line and
fires SAE, and the output latches take the sense amplifiers only while SAE is
high. In a write the word line stays up for the whole high phase, and each write
driver pulls one bitline low and holds the other high, from single devices
whose gates are decoded from WEN and D. The sense nodes are isolated from the
bitlines while WEN is high. After CLK falls the word line falls first, then
the write drivers release, then the precharge returns.

3.2 Power-down and wake-up
--------------------------

Each step below is one rising edge of CLK. SLEEP and CLAMP change after a
rising edge and READY after the falling edge that follows.

====== ==== ===========================================================
Edge   PD   Action
====== ==== ===========================================================
n      1    READY falls after the next falling edge
n+1    1    CLAMP rises: word lines clamped, CE and WE flip-flops and
            output latches reset
n+2    1    SLEEP rises: header off, Q clamped low, sequencer clock stops
m      0    SLEEP falls: header on, VDDP ramps, bitlines precharge
m+1    0    CLAMP falls, READY rises after the next falling edge
m+2         First access accepted
====== ==== ===========================================================

RST_N puts the sequencer in the state after edge m. It is asserted
asynchronously and must be released synchronously to CLK by the system, at
least one clock period after it fell, which covers the VDDP ramp. The first
rising edge after the release acts as edge m+1 and is refused, and the next
edge accepts an access. The sequencer, its clock gate and the header are described in the
sequencer and header sizing notes.

4 Characteristics
=================

Every figure below comes from a transient of the macro with the array
extracted from its layout (capacitance only) and the periphery schematic, in
the CI run of commit 0e98bab on 2026-12-24 (``.ci/run`` on a clean clone with
an empty HOME). No figure comes from the model. Rows with samples give the
worst of 30 mismatch samples.

The rows of the specification are listed below.

========================================== ============ ====== ====== ====== ====== ======
Row                                        Limit        typ    slow   fast   sf     fs
========================================== ============ ====== ====== ====== ====== ======
Checkerboard and its inverse, wrong bits   0            0      0      0      0      0
Read access, extracted array (ns)          at most 4    1.27   2.06   0.84   1.59   1.67
Bitline split at SAE (mV)                  at least 100 227    178    265    170    231
Sense amplifier errors                     0            0      0      0      0      0
Read SNM at 1.08 V (mV)                    at least 100 165    177    156    208    117
Wake-up to first correct data (ns)         at most 40   31.0   31.8   30.6   31.3   31.4
Power-down leakage, 85 C (nA)              at most 384                426
Power at 100 MHz (uW)                      at most 250  306
Retention at 0.8 V, wrong bits (stretch)   0            0      0      0      0      0
========================================== ============ ====== ====== ====== ====== ======

The split and sense rows come from the split bench, one column slice with the
replica column and the timing control, loaded by the capacitance that the
extraction gives for the other columns. The read SNM row is judged on the
bitcell schematic. The leakage of 426 nA splits into 283 nA of array (VDDA),
22 nA through the header and 121 nA of sequencer, clock gate and header
driver on VDD. The power bench reads 2.89 pJ a read, 3.15 pJ a write and
0.39 pJ an idle cycle from VDD, and 0.06 pJ a write from VDDA, with all 16 Q
bits toggling on every read. The leakage and power rows stay missed after four
recorded attempts each, which the pending list gives with their best figures.
The power attempts are described in the power breakdown note, sections 4 and
6.

The project's own rows, one or more for each review finding, are listed
below from the same run.

========================================== ============ ====== ====== ====== ====== ======
Row                                        Limit        typ    slow   fast   sf     fs
========================================== ============ ====== ====== ====== ====== ======
Inverse over the checkerboard, wrong bits  0            0      0      0      0      0
Bitline droop before the word line (mV)    at most 50   0      0      0      0      0
VDDP drop in the restore after a write (%) at most 5    3.80   3.37   4.33   3.31   3.76
Q bits moved by a write of the inverse     0            0      0      0      0      0
Failed writes under mismatch               0            0      0      0      0      0
Written node at word-line fall (% VDDA)    at least 90  98.1   98.2   98.0   98.3   98.0
VDDP at the wake request (mV)              at most 100  5.4    22.9   10.5   32.0   5.8
Wake by RST_N, wrong bits                  0            0
Entry and wake, storage nodes changed      0            0      0      0      0      0
Sleep current, CLK running less low (nA)   at most 5                  1.09
RST_N asleep with PD high, to SLEEP (ns)   at most 50   9.95
========================================== ============ ====== ====== ====== ====== ======

5 Blocks
========

The sizes of each block and the runs that set them are given in the notes
listed below.

======================== ========================================================
Note                     Content
======================== ========================================================
offcurrent.rst           Device off-current at fast, 1.32 V, 85 C
bitcell_sizing.rst       Bitcell, replica cell and column periphery
replica_timing.rst       Replica column, detector and read path delays
header_sizing.rst        Header, decap and wake ramp
sequencer.rst            Sequencer, clock gate and reset
array_layout.rst         Drawn array, its checks and extracted capacitance
power_breakdown.rst      Cycle energy by block and the power attempts
simulation_time.rst      Integration settings and CPU time of the benches
crossings.rst            Shortest benches at the crossing conditions
design_review.rst        Review findings and the rows that cover them
failures/                One note for each design failure met, cause and fix
======================== ========================================================

6 Verification
==============

Each row of the specification has one bench in benches/, a plain ngspice deck
run by signoff at every corner of its row. The decks include the stimulus that
benches/make_stimulus.py types out. Inputs come from kit buffers on their own
supply, Q is loaded by a kit inverter and 10 fF, and VDD and VDDA are fed
through 0.5 ohm.

=============== ====================================================================
Bench           What it runs
=============== ====================================================================
checkerboard    From the inverse stored, all rows written with the checkerboard and
                read, no idle cycle between the last write and the first read
checkerboard_   From the checkerboard stored, all rows written with the inverse and
inverse         read
access          Row 15 and row 0 read after the opposite word, CLK to Q on every
                bit; Q held while the inverse of Q is written; bitline droop from
                the edge to the word line after a write; VDDP during restores
split           One column slice with the replica column and the real timing
                control, split at SAE, sense decision and current ratio
snm             Bitcell butterfly in read condition, largest square
write_margin    Both values written into one bitcell through the write driver, the
                high-side bitline and the written node at the word-line fall
wake            From a settled sleep, PD falling just after an edge, all-ones read
wake_reset      Wake by a one-period RST_N pulse released 1 ns before an edge;
                writes on the next two edges refused, later ones accepted, rows
                5 and 6 read and all 256 storage nodes compared, VDDP when CLAMP
                falls
reset_asleep    RST_N pulsed while asleep with PD high, SLEEP must return
pd_entry        Last write and a write on edge n, entry, wake, 256 storage nodes
leakage         Sleep current with CLK running and with CLK held low
power           Alternating writes and reads at 100 MHz, every D bit and every Q bit
                changing each time, cycle energies from VDD and VDDA
retention       As wake, with VDDA lowered while asleep, rows 0, 1 and 5 read and
                all 256 storage nodes compared
array_swing     Extracted array alone, word line 3 and RWL raised, the smallest main
                bitline swing when RBL falls through 0.55 of VDD
=============== ====================================================================

7 Simulation time
=================

The CPU time of every ngspice run of the last whole CI run, by bench, is
printed by ``.ci/run`` (tools/cpu_table.py) and kept in the simulation time
note, with the integration settings of each bench and the runs that chose
them. The awake benches start from their operating point with the cells set
by .ic and run the trapezoidal rule at reltol 5e-4 under KLU. The sleep
benches run gear at 3e-4 and the leakage and split benches gear at 1e-4.

8 Layout and crossings
======================

The array with its replica and dummy columns is drawn by a Magic script and
signed off alone by signoff/sram_array.toml, with the kit's DRC and LVS and
the bitline swing at the replica trip (array layout note). Every macro bench
simulates this array as extracted, with capacitance only. The periphery is
not drawn. Each block's shortest bench was also run outside CI at ss and
-40 C, at ff, 1.08 V and 85 C, and with the passives against the transistors
(crossings note). Every row held there, with the lowest read SNM of 103.7 mV
at ff, 1.08 V, 85 C. The sleeping macro has no operating point at ss and
-40 C, so that wake run needed a node shunt and is listed as open.

9 Open items
============

The rows and parts still open are listed in signoff/pending, which CI prints.
Power-down leakage and power at 100 MHz miss their limits after four recorded
attempts each, with their best figures and the analysis on the pending list.
The model of the macro, the sequencer's logic bench, reset test and flow, and
the planted faults in the model and the logic are not built yet.
