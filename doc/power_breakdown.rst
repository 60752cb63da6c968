================================
Cycle energy by block
================================

1 Method
========

The power bench is rerun with a zero-volt source in the supply branch of every
block, so that the energy of a read, a write and an idle cycle can be split
between the blocks that draw it. The tool takes the deck of a signoff run of
the power bench (run.sp with its cells.spice), keeps its models, corner,
options and stimulus, and replaces only the sram16x16 subcircuit by a probed
copy. The copy is generated into build/pwr/ and no netlist of the project is
changed.

The probes are placed as listed below. Each probe carries only the current of
its own group, so the groups add up to the bench supplies exactly.

================================== ========== ==========================================
Group                              Rail       Instances
================================== ========== ==========================================
Periphery clock buffer             VDDP       xclkbuf
CE and READY gate                  VDDP       xceand, xclampn
CE and WE flip-flops               VDDP       xffce, xffwe
Address flip-flops                 VDDP       xffa0 to xffa3
Data clock gate                    VDDP       xdgate
Data flip-flops                    VDDP       xffd0 to xffd15
Timing control                     VDDP       xtiming, split into clock delay, replica
                                              detector, phase gates, replica word line
Row decoder                        VDDP       xrows
Column periphery                   VDDP       xcolumns, split into precharge, write
                                              drivers, sense amplifiers, output latches
Array and replica column           VDDA       xarray
Sequencer clock gate, sequencer    VDD        xgate, xsequencer inside xpower
Header                             VDD        xheader, less the charge it delivers on VDDP
Column n-wells                     VDD        the VDD pin of xcolumns
================================== ========== ==========================================

Two leaf cells are split further by device, with the probes placed inside
the cell's own netlist in the copied cells.spice, so that every instance
carries them. control_logic is split into the SAE driver, the WLEN_N gate and
driver, the WEN gate and driver and the PRE_N gate and driver. dout_latch is
split into the input inverters on SN and SNB, the set and reset gates with
the clamp inverter, the latch and the Q driver, summed over the 16 columns.

A second set of probes sits in series with signal lines. The clock line CLKP
has one branch a group of loads, the data clock DCLK has one into the data
flip-flops, and SAE, WEN, PRE_N and WLEN_N are probed
between the timing control and their loads (sense amplifiers, write drivers,
precharge, output latches, wire loads and the row decoder). Each Q output is
probed between its output latch and the pin. The positive charge through such
a probe, times the supply, is the energy that the line's load costs its driver.
It is part of the driver's block in the first table, not added to it.

Energies are the charge of each window times the nominal supply, averaged over
the bench's own windows (7 reads, 7 writes, 1 idle cycle with CE low, one clock
period each, starting at a rising edge). They are integrated from the raw file
by the trapezoid rule on the simulator's time points.

2 Run
=====

The figures below are from the schematic netlists with estimated wire loads,
with no extracted layout. The circuit is commit 0c2d739 with the working-tree
changes present at 12:03 UTC on 2026-12-24 (header of 80 um by 0.5 um with
7.5 pF of MIM on VDDP, the sequencer as synthesised then, and the power-up
ramp of the awake benches). build/pwr/cells.spice holds the exact cells.

===================== ==================================================================
Item                  Value
===================== ==================================================================
Deck source           ``signoff sim signoff/sram16x16.toml power --corner typ -j 1
                      --out build/signoff/pwr_power`` (run.sp and cells.spice only)
Breakdown             ``python3 tools/power_breakdown.py``
Corner                typ (tt, 1.2 V, 25 C)
Integration           method=gear reltol=1e-4, as in sign-off
Simulated time        215 ns, 5,421 time points
CPU time              760 s of analysis (768 s elapsed), one thread
Q toggles             16 of 16 on every read
===================== ==================================================================

The same deck was run once more with method=trap reltol=1e-3
(``python3 tools/power_breakdown.py --options 'method=trap reltol=1e-3'
--out build/pwr/trap``, 257 s of analysis). The settings compare as below.

================================== ============= =============
Figure                             gear, 1e-4    trap, 1e-3
================================== ============= =============
Mean power (uW)                    324.2         328.2
Read, write, idle cycle (pJ)       3.153, 3.332, 3.205, 3.359,
                                   0.760         0.781
Largest block difference           reference     2 % (precharge, read)
Header, own, read (pJ)             -0.032        0.003
Clock pins of data registers (pJ)  0.094         0.154
Q outputs (pJ, read)               0.227         0.335
CPU time (s)                       760           257
================================== ============= =============

The trapezoidal setting gives the power within 1.2 % and every block within
2 %, at a third of the time. The line-load figures of section 3.3 are the
positive part of a probe current, and they differ by up to 90 % between the
settings, most likely because that current rings after each edge under the
trapezoidal rule. The gear figures are
therefore the ones recorded here, and the make target keeps the sign-off
setting. The small negative header line under gear is an integration residual
of the same kind, since it vanishes with the trapezoidal rule.

3 Results
=========

3.1 Blocks
----------

The tables of section 3 are from the circuit of section 2 only, with the
schematic array and the data flip-flops clocked on every edge, before any of
the changes that follow in this document. They do not describe the current
design, whose breakdown is in section 7.

The table below gives the energy of each block a cycle and its share of the
cycle total. Mean power for alternating reads and writes is 324 uW at 100 MHz,
against the limit of 250 uW.

==================================== ======= ======= ======= ====== ======= ======
Block                                Read    Write   Idle    Read   Write   Idle
                                     (pJ)    (pJ)    (pJ)    (%)    (%)     (%)
==================================== ======= ======= ======= ====== ======= ======
Periphery clock buffer               0.223   0.222   0.222   7.1    6.7     29.2
CE and READY gate, CLAMP inverter    0.001   0.000   0.000   0.0    0.0     0.0
CE and WE flip-flops                 0.062   0.079   0.039   2.0    2.4     5.1
Address flip-flops (4)               0.140   0.143   0.077   4.4    4.3     10.2
Data flip-flops (16)                 0.479   0.646   0.309   15.2   19.4    40.6
Timing control                       0.749   0.569   0.031   23.8   17.1    4.0
Row decoder and word-line drivers    0.086   0.146   0.000   2.7    4.4     0.0
Column periphery                     1.344   1.414   0.000   42.6   42.4    0.0
Array and replica column (VDDA)      0.000   0.038   0.000   0.0    1.1     0.0
Sequencer clock gate (VDD)           0.029   0.029   0.029   0.9    0.9     3.9
Sequencer (VDD)                      0.072   0.072   0.071   2.3    2.2     9.4
Header, own                          -0.032  -0.026  -0.017  -1.0   -0.8    -2.3
Total, VDD and VDDA                  3.153   3.332   0.760   100    100     100
==================================== ======= ======= ======= ====== ======= ======

The header's own line is what the header draws from VDD less what the VDDP
groups draw. It is negative by 1 to 2 % of the total under gear integration
and near zero under the trapezoidal rule (section 2), so it is a residual of
integrating the sharp currents of the VDDP groups on the simulator's time
points. This is taken as the accuracy of the split.

3.2 Column periphery
--------------------

The column periphery splits as below.

==================================== ======= ======= ====== =======
Part                                 Read    Write   Read   Write
                                     (pJ)    (pJ)    (%)    (%)
==================================== ======= ======= ====== =======
Precharge and equalise               0.538   0.377   40.0   26.7
Write drivers                        0.026   0.422   1.9    29.9
Sense amplifiers                     0.137   0.017   10.2   1.2
Output latches and Q drivers         0.644   0.597   47.9   42.2
==================================== ======= ======= ====== =======

3.3 Line loads
--------------

The energy that each line's load costs its driver is given below. The clock
line figures are the charge into the clock pins of each group, and the 18 fF
wire of CLKP stays on the buffer's side.

==================================== ======= ======= =======
Line                                 Read    Write   Idle
                                     (pJ)    (pJ)    (pJ)
==================================== ======= ======= =======
CLKP into CE and WE flip-flops       0.012   0.012   0.011
CLKP into address flip-flops         0.023   0.023   0.023
CLKP into data flip-flops            0.094   0.092   0.090
CLKP into timing control             0.015   0.015   0.013
SAE                                  0.234   0.025   0.003
WEN                                  0.007   0.087   0.002
PRE_N                                0.071   0.070   0.002
WLEN_N                               0.090   0.088   0.003
Q outputs and their loads (16)       0.227   0.019   0.008
==================================== ======= ======= =======

4 Levers
========

The target of 250 uW needs the mean cycle energy cut from 3.24 pJ to 2.50 pJ,
by 0.74 pJ. The levers of the power budget in the architecture (section 5.3)
are ranked below by what this run shows.

The data flip-flops are the largest single block outside the columns. With
their clock pins they cost 0.57 pJ in a read and 0.40 pJ in an idle cycle, when
they hold a word that no one uses. Clocking them only in writes saves about
0.57 pJ a read, 0.29 pJ a cycle on the bench's pattern, less the cost of the
gate. This is the budget's estimate.

The output latches draw 0.60 pJ in a write, in which Q does not move (0.02 pJ
into Q). The likely cause, not yet confirmed by a waveform of the sense
nodes, is that the sense nodes follow the bitlines through the PMOS pass
devices while SAE is low. In a write the write drivers pull them towards ground
and they stop near the PMOS threshold, so the first inverters of the latch sit
at a mid-rail input with both devices on. In a read, 0.42 of the 0.64 pJ is
inside the latch. Isolating the
sense nodes from the bitlines in writes, or holding the inverters' inputs at a
rail, is a lever of about 0.5 pJ a write that the budget does not list. It
belongs under the short-circuit current of slow edges.

The SAE line costs 0.23 pJ a read, close to the budget's 0.25 pJ, and the
timing control spends another 0.35 pJ a read beyond the four lines it drives.
The 16 um PMOS of the SAE driver and the 10 um word-line enable driver switch
every read. A smaller SAE load (pass devices and foot devices of the sense
amplifiers) and a split of the timing control by leaf cell are the next step.

The precharge draws 0.54 pJ a read, above the 0.45 pJ that the budget gives
the 16 bitlines. The sense nodes that resolve to ground are restored through the
bitlines when SAE falls, so that charge is probably part of this figure.

The clock buffer costs 0.22 pJ every cycle. Only 0.14 pJ of it reaches the
clock pins, the rest is the wire and the buffer itself. A latch that is
transparent in the low phase in place of each kit flip-flop cuts both the pin
load and the flip-flops' own 0.06 to 0.14 pJ a group. The sequencer with its
clock gate costs 0.10 pJ every cycle, so stopping its clock while it is in
ACTIVE with PD low saves up to that, less than the budget's 0.18 pJ.

The array draws from VDDA only in writes (0.04 pJ), because the read current
of a cell flows into the bitline, not from VDDA.

5 Use
=====

The breakdown runs outside CI. ``make power-breakdown`` runs the power bench
through signoff to obtain the deck and then the tool, about 25 CPU minutes in
all. The tool writes the probed copy (sram16x16_probed.sp), the deck, its log,
the raw file and the tables (power_breakdown.txt and .json) into build/pwr/.
``--no-sim`` rereads the last raw file, and ``--options`` replaces the deck's
integration settings. Without ``--options`` the tool keeps the deck's settings
but drops klu, because the probed copy found no operating point under KLU.
The raw file also holds the voltages of column 0, the timing lines and VDDP,
for reading the waveforms of a cycle. The tool stops with an error when an instance on a rail
belongs to no group, when a probe is missing from the raw file, or when the
groups do not add up to the bench supplies within 1 %.

ngspice runs no .measure in batch mode with a raw file, so the bench's own
figures (power_uw and the function check) are not in the tool's log. The tool
recomputes the cycle energies from the same windows and counts the Q toggles
from the saved outputs.

Changes made after this breakdown
=================================

Three levers were then taken into the design: the data registers are clocked
only in writes through a kit clock gate that latches WE while CLK is low, the
write drivers drive both bitlines from gated single devices, and the sense
nodes are isolated from the bitlines while WEN is high. The power bench then
gave 287.6 uW at typ, with 2.75 pJ a read, 2.97 pJ a write and 0.38 pJ an idle
cycle from VDD and VDDA together, and 16 Q toggles on every read (run
me_power, ``signoff sim signoff/sram16x16.toml power --corner typ``, schematic,
gear at reltol 5e-4). The breakdown was not run again on that circuit.

6 Fourth attempt on the extracted array
=======================================

6.1 Starting point
------------------

With the array extracted from its layout, the power bench gave 305.7 uW at typ
(read 2.89 pJ, write 3.21 pJ, idle 0.39 pJ a cycle, run pwr_power, ``signoff
sim signoff/sram16x16.toml power --corner typ -j 1 --out
build/signoff/pwr_power``). Its deck carried ``.option method=trap
reltol=5e-4 klu`` after the signoff line ``.option seed=1 method=gear
reltol=1e-4``, started from its operating point, and took 405.5 s of
analysis. The breakdown of that deck (``python3 tools/power_breakdown.py --run
build/signoff/pwr_power/spec/power/typ --out build/pwr --options
'method=trap reltol=5e-4'``) gave 305.6 uW in 583.9 s. Every figure of this
section is from the extracted array with the schematic netlists of every
other block and their estimated wire loads.

The breakdown put half of a read into the column periphery and a quarter into
the phase gates of control_logic. The SAE driver took 0.34 pJ a read, of which
0.28 pJ was the SAE line (sense amplifier isolation and foot devices and the
latch gates of 16 columns). The precharge took 0.66 pJ a read against 0.33 pJ a
write. A write restores one bitline from 0 V, which gives the bitline
capacitance to VSS as about 14 fF. A read discharges the low bitline to about
0.05 V and pulls the high one to 0.78 V through the 8.1 fF between them, which
accounts for about 0.42 pJ. The remaining 0.23 pJ is the sense node that
resolves to 0 V, restored through the bitline when SAE falls. In writes, the
16 data flip-flops with their clock gate took 0.90 pJ and the write drivers
0.65 pJ.

6.2 Attempts
------------

The levers were first tried on copies of the typ deck of run pwr_power, with
only the changed subcircuits replaced in its cells.spice, so that every
attempt ran the same stimulus and settings (``ngspice -b run.sp`` in
build/pwr_exp/NAME). The change taken into the design was then rerun through
signoff. Attempts 4 and 5 change spice/sram16x16.sp and are not in the design.

=== ============================================================ ========= ======= ======= ================================== ======
No. Change                                                       Power     Read    Write   Run folder                         CPU
                                                                 (uW)      (pJ)    (pJ)                                       (s)
=== ============================================================ ========= ======= ======= ================================== ======
0   none, extracted array                                        305.7     2.885   3.207   build/signoff/pwr_power            405.5
1   sense amplifier input pair 1.2 um, foot 1.2 um, isolation    284.9     2.569   3.105   build/pwr_exp/e1                   433.9
    0.6 um, latch input inverters 0.2/0.8 um, SAE driver 10 um
2   1 with smaller latch gates and WLEN_N, WEN, PRE_N and SAE    274.3     2.404   3.060   build/pwr_exp/e4                   363.7
    drivers
3   2 with WLEN_N as a NAND2 of done_n (word line cut two        276.7     2.427   3.083   build/pwr_exp/e3                   393.4
    stages sooner), dropped
4   2 with the clock buffer a sg13g2_buf_2 and the data          251.8     2.747   2.271   build/pwr_exp/e56                  373.6
    registers kit latches open in the low phase before a write
5   2 with foot 0.8 um, isolation 0.45 um, SAE driver 4 um,      267.2     2.317   3.005   build/pwr_exp/e7                   319.4
    WLEN_N and WEN drivers cut again
5   taken into the schematics, through signoff                   267.2     2.317   3.005   build/signoff/pwr_r1_power         346.6
6   5 with the clock buffer a sg13g2_buf_2                       262.4     2.268   2.963   build/pwr_exp/r1_e5                358.6
7   5 with the data registers as latches                         248.7     2.702   2.253   build/pwr_exp/r1_e6                325.2
8   5 with both                                                  244.3     2.661   2.205   build/pwr_exp/r1_e56               348.0
=== ============================================================ ========= ======= ======= ================================== ======

Read and write are the cycle energies from VDD and VDDA together. Every run
has 16 Q toggles on every read and no wrong word. Attempt 3 is recorded as a
design failure (faster word-line cut). Moving the data registers to latches
moves their energy from the write window into the read window before it,
because the latch opens in the low phase that ends the read cycle.

6.3 Breakdown after the change
------------------------------

The breakdown of attempt 5 through signoff (``python3
tools/power_breakdown.py --run build/signoff/pwr_r1_power/spec/power/typ --out
build/pwr_r1``, trapezoidal at reltol 5e-4 without klu, 1,308.8 s on a loaded
machine) gives 267.2 uW. The table below compares the parts that changed with
the starting point.

==================================== ======= ======= ======= =======
Part                                 Read            Write
------------------------------------ --------------- ---------------
(pJ)                                 before  after   before  after
==================================== ======= ======= ======= =======
SAE driver and line                  0.342   0.158   0.000   0.000
WLEN_N gate and driver               0.212   0.164   0.207   0.156
WEN gate and driver                  0.002   0.002   0.208   0.153
PRE_N gate and driver                0.124   0.116   0.120   0.111
Precharge and equalise               0.658   0.493   0.325   0.262
Sense amplifiers                     0.174   0.102   0.001   0.000
Output latches, inside the latch     0.407   0.306   0.004   0.001
Output latches, Q driver and Q loads 0.247   0.249   0.000   0.000
All blocks, VDD and VDDA             2.895   2.325   3.217   3.018
==================================== ======= ======= ======= =======

The sense node is now about half as large (input pair of 1.2 by 0.3 um, load
pair of 0.4 um, latch inverters of 0.2 and 0.8 um), so both its share of the
precharge and the sense amplifier's own draw fell. The SAE line carries 2.6 um
of gate a column against 5.8 um. Outside the changed cells only the write
drivers moved, by 0.01 pJ a write, with the slower WEN edge.

6.4 Rows checked
----------------

The locked rows that the change can move were rerun through signoff on the
changed netlists, each at one corner, as listed below. The access and
checkerboard decks carried trapezoidal integration at reltol 5e-4 and 1e-3
with klu, and the split decks gear at reltol 1e-4 with klu.

============================== ================================= ======= =============== ========
Row                            Run                               Corner  Figure          CPU (s)
============================== ================================= ======= =============== ========
Read access (ns)               build/signoff/pwr_r1_access_typ   typ     1.309           203.1
Read access (ns)               build/signoff/pwr_r1_access_slow  slow    2.139           197.9
Bitline droop (mV)             both access runs                  typ,    0, 0
                                                                 slow
VDDP drop in the restore (%)   both access runs                  typ,    3.59, 3.14
                                                                 slow
Q held through a write         both access runs                  typ,    0, 0
                                                                 slow
Bitline split, 5 samples (mV)  build/signoff/pwr_r1_split_sf     sf      288.5 to 331.3  8 to 10
Bitline split, 5 samples (mV)  build/signoff/pwr_r1_split_fs     fs      414.7 to 461.3  8 to 10
Sense errors, 5 samples        both split runs                   sf, fs  0, 0
Checkerboard, wrong bits       build/signoff/pwr_r1_checkerboard typ     0               490.7
============================== ================================= ======= =============== ========

The split bench holds the SAE and WEN gates of the 14 columns outside its
slice as fixed capacitors of 125 and 105 fF, sized for the old gates. With
the smaller SAE driver they make SAE slower in the bench than in the macro,
so the split runs above are optimistic. The same decks with those capacitors
scaled to the new gates (56 and 74 fF, build/pwr_exp/split_r1caps) give 220.1
to 254.2 mV at sf and 302.6 to 340.6 mV at fs with no sense error, against
181.8 to 209.9 mV and 239.7 to 271.0 mV before the change (runs
pwr_split_sf_base and pwr_split_fs_base with the old capacitors). A slower SAE
widens the split, so the margin of the split row grew. The access at slow is
2.14 ns against the limit of 4 ns. The unchanged circuit was not rerun on the
access bench, so no before figure is given. The input pair's
offset was not simulated; 14 mV is the first cut's 10.9 mV scaled by the
square root of the gate area.

6.5 What is left
----------------

With the changes in the column periphery and control_logic alone, the row
stays 17.2 uW (0.17 pJ a cycle) above the limit. The two levers in the top
level bring it to 244.3 uW, 5.7 uW below the limit, on the copy of the deck:
the clock buffer as a sg13g2_buf_2 (4.8 uW, since CLKP now carries only six
flip-flops, the data gate and the timing control) and the 16 data registers
as kit latches (sg13g2_dlhq_1) open while CLK is low and WE is high (18.5 uW).
These two were not run through the access, split and checkerboard benches.
The remaining parts are the bitline swing of a read (0.49 pJ), which only a
faster word-line cut in row_nor and wl_driver can shorten, the write drivers
(0.64 pJ a write), the Q outputs (0.25 pJ a read) and the clock and sequencer
floor (0.39 pJ every cycle).

6.6 Attempt taken back
----------------------

The CI run of commit a9d1d80 counted one sense error at slow with the sizes of
attempt 5, a latch that had not reached half of VDDP 300 ps after SAE (failure
note on the sense amplifier shrink). The sense amplifier, output latch and
control_logic were taken back to the sizes of attempt 0, so the design stands
at 305.7 uW (run pwr_power). Attempt 2, whose foot stayed at 1.2 um, reached
only 251.8 uW even with both top-level levers (attempt 4 of the table), on
the copy of the deck. The data registers as latches also change the write
path. The latch opens as CLK falls in a write, so in back-to-back writes,
which the power bench does not run, new data may reach the write driver
before the word line of the write before has fallen. No run has checked that
case.

7 Fifth attempt, through the split bench at slow
=================================================

7.1 Changes
-----------

The circuit of this section changes the cells below against the design of
section 6.6 (run pwr_power, 305.7 uW). Every figure of this section is from
the extracted array with the schematic netlists of every other block and their
estimated wire loads.

================================ ============================== ==============================
Part                             Section 6.6                    This section
================================ ============================== ==============================
Sense amplifier input pair       2 um by 0.3 um                 1.2 um by 0.3 um
Sense amplifier load pair        0.6 um by 0.3 um               0.4 um by 0.3 um
Sense amplifier foot             2 um                           1.2 um
Read and write isolation         1 um each                      0.6 um each
Output latch                     first sizes                    sizes of attempt 5
SAE driver (MPS2, MNS2)          16 um, 1.5 um                  10 um, 1 um
WLEN_N path (MNW4, MPW4)         2 um, 6 um                     3 um, 3 um
WLEN_N driver (MNW5, MPW5)       10 um, 6 um                    5 um, 7 um
WEN driver (MNE5, MPE5)          3 um, 4 um                     2 um, 3 um
PRE_N driver (MNP5, MPP5)        4 um, 3 um                     3 um, 2 um
row_nor, WLEN_N device MP3       2 um                           1.2 um
wl_driver, wlb rise MP1          0.8 um                         2 um
wl_driver, word-line fall MN2    1.2 um                         3 um
Periphery clock buffer           sg13g2_buf_8                   sg13g2_buf_2
Data registers                   16 sg13g2_dfrbpq_1 behind an   16 sg13g2_dlhq_1 open in the
                                 sg13g2_lgcp_1                  low phase before a write
================================ ============================== ==============================

The foot stays at 1.2 um, since the foot of 0.8 um of attempt 5 latched late
at slow (failure note on the sense amplifier shrink). The data latches open
through an sg13g2_nor4_2 of CLKP, WEN, the inverse of WE and WEN delayed by two
sg13g2_dlygate4sd3_1. They therefore stay shut until the word line and the
write drivers of a write have let go, and in back-to-back writes they flip
after the bitline restore rather than during it (failure note on the restore
dip). CLKP closes them at the edge. The split bench holds the SAE and WEN gates
of the 14 columns outside its slice as 71 and 83 fF, scaled from 125 and 105
fF by the gate width that each column puts on the line (3.3 against 5.8 um on
SAE, 1.2 against 2 um of isolation on WEN), and its clock buffer and the 15
deselected row_nor inputs on WLEN_N (19 fF) follow the macro.

7.2 Word-line cut
-----------------

A copy of the slow split deck (sample 1, build/pw_exp) gives the stage delays
of a read below. The cut runs from DONE through the NAND3 and two inverters of
control_logic to WLEN_N, then through row_nor and wl_driver.

================================ ============ ============ ============
Step at slow (ps)                Before       wl_driver    Both
================================ ============ ============ ============
DONE to WLEN_N at 50 %           319          319          254
WLEN_N to row select at 50 %     81           88           75
Row select to word line at 50 %  210          126          123
DONE to word line at 50 %        610          533          452
Lowest bitline of the read (mV)  92           147          252
================================ ============ ============ ============

The first column has the sizes of section 7.1 except for wl_driver, row_nor
and the WLEN_N path (MNW4, MPW4, MNW5 and MPW5 of 1.5, 4.5, 7 and 5 um). The
second adds the wl_driver change, the third the WLEN_N path of section 7.1 as
well. The narrower MP3 of row_nor then gave 441 ps (build/pw_exp/wl_slow_f).
The word line still falls 0.44 to 0.45 ns after DONE at slow, against the
0.2 ns that was sought. Most of what is left
is the three stages from DONE to WLEN_N, which this attempt shortened only by
shifting width within control_logic. The access bench prints the lowest
bitline of its three reads as bl_read_low_mv.

7.3 Attempts
------------

Each attempt below was run through signoff on the power bench at typ with the
sizes of section 7.1 and the data register shown (``signoff sim
signoff/sram16x16.toml power --corner typ -j 1 --out build/signoff/RUN``). The
decks carried trapezoidal integration at reltol 5e-4 with klu, as the bench
sets. Read and write are the cycle energies from VDD and VDDA together, and
every run has 16 Q toggles on every read.

=== =============================================== ======= ===== ===== =========== ======
No. Data register and change                        Power   Read  Write Run         CPU
                                                    (uW)    (pJ)  (pJ)              (s)
=== =============================================== ======= ===== ===== =========== ======
0   section 6.6, flip-flops behind a clock gate     305.7   2.885 3.207 pwr_power   405.5
1   latches behind a NOR3 of CLKP, WEN and WE       252.1   2.785 2.236 pw_power    324.5
    inverted, row_nor MP3 of 2 um
2   1 with a NOR4_2 and three delay cells on WEN    258.8   2.779 2.378 pw_power2   375.5
3   pulsed latches, AND2, dlygate4sd2, NOR2B_2      219.7   2.374 2.004 pw_power3   366.5
4   pulsed latches, NAND2, dlygate4sd3, BUF_4       271.5   2.929 2.484 pw_power4   317.9
5   pulsed latches, NAND3 with WLEN_N, INV_4        266.4   2.883 2.421 pw_power5   281.0
6   NOR4_1 and two delay cells, row_nor MP3 1.2 um  255.2   2.783 2.304 pw_power6   386.8
7   NOR4_2 and two delay cells, row_nor MP3 1.2 um  253.9   2.748 2.314 pw_power7   390.8
=== =============================================== ======= ===== ===== =========== ======

Attempt 1 missed the VDDP drop row at fast and attempts 3 to 5 lost writes at
slow, so none of them is in the design (failure notes on the data latches and
the restore dip, and on the pulsed data latches). The power bench never reads
back the rows that it writes, so the figure of attempt 3, whose writes all
failed, has no meaning. Attempt 6 stopped at slow on the access bench with
'timestep too small' on VDD (run pw_access_slow6). Attempt 7 is the design of
this section. The latches move the energy of the data register from the write
into the read before it, since they open in the low phase of that read.

7.4 Breakdown after the change
------------------------------

The breakdown of attempt 7 (``python3 tools/power_breakdown.py --run
build/signoff/pw_power7/spec/power/typ --out build/pw_breakdown``, the deck's
trapezoidal integration at reltol 5e-4 without klu, 600.4 s of analysis) gives
253.8 uW, 16 Q toggles on every read, and blocks that add up to the bench
supplies. The table below compares the parts with the breakdown of the
starting point (section 6.3, run pwr_power). The data register of the starting
point was given only for writes (section 6.1).

==================================== ======= ======= ======= =======
Part                                 Read            Write
------------------------------------ --------------- ---------------
(pJ)                                 before  after   before  after
==================================== ======= ======= ======= =======
Data register with its gate                  0.479   0.90    0.298
SAE driver and line                  0.342   0.213   0.000   0.000
WLEN_N gate and driver               0.212   0.168   0.207   0.160
WEN gate and driver                  0.002   0.002   0.208   0.173
PRE_N gate and driver                0.124   0.114   0.120   0.111
Precharge and equalise               0.658   0.478   0.325   0.274
Sense amplifiers                     0.174   0.104   0.001   0.000
Output latches, inside the latch     0.407   0.297   0.004   0.001
Output latches, Q driver and Q loads 0.247   0.247   0.000   0.000
All blocks, VDD and VDDA             2.895   2.757   3.217   2.320
==================================== ======= ======= ======= =======

The after column splits further as follows. The periphery clock buffer draws
0.085 pJ every cycle, the address flip-flops 0.142 to 0.145 pJ, and the
sequencer with its clock gate 0.10 pJ. The write drivers draw 0.534 pJ a write,
the Q outputs with their loads 0.256 pJ a read, and the data latches alone
0.387 pJ in the read before a write and 0.194 pJ in the write.

7.5 Rows checked
----------------

The rows that the change can move were rerun through signoff on the design of
attempt 7, as listed below. The split runs hold 30 mismatch samples each, gear
at reltol 1e-4 with klu. The access decks carried trapezoidal integration at
reltol 5e-4 with klu, and the checkerboard deck at reltol 1e-3. CPU is the sum
of the runs' own time.

============================== ========================= ======= ================ ========
Row                            Run                       Corner  Figure           CPU (s)
============================== ========================= ======= ================ ========
Bitline split (mV)             pw_split_typ              typ     231.6 to 289.0   181.5
Bitline split (mV)             pw_split_slow3            slow    180.8 to 240.3   132.8
Bitline split (mV)             pw_split_fast             fast    275.2 to 329.8   166.6
Bitline split (mV)             pw_split_sf2              sf      174.0 to 234.6   191.2
Bitline split (mV)             pw_split_fs               fs      233.1 to 292.7   149.3
Sense errors                   the five split runs       all     0
Latch at SAE plus 300 ps (V)   pw_split_slow3            slow    0.652 at least
Read access (ns)               pw_access_slow_s1         slow    2.254            291.4
Read access (ns)               pw_access_fast7           fast    0.923            319.8
Wrong bits, back-to-back       both access runs          slow,   0, 0
writes                                                   fast
VDDP drop in the restore (%)   both access runs          slow,   3.55, 4.74
                                                         fast
Bitline droop (mV)             both access runs          slow,   0, 0
                                                         fast
Q held through a write         both access runs          slow,   0, 0
                                                         fast
Lowest bitline of a read (mV)  both access runs          slow,   182.9, 193.2
                                                         fast
Checkerboard, wrong bits       pw_checkerboard           typ     0                552.4
============================== ========================= ======= ================ ========

The worst latch level 300 ps after SAE at slow is 0.652 V against the 0.540 V
at which the split bench counts a sense error, where attempt 5 of section 6
reached only 0.519 V in one sample. The runs pw_split_slow and pw_split_sf,
made before the row_nor change with the clock buffer of the first cut in the
bench, gave 182.4 to 238.9 mV and 175.2 to 235.2 mV. The access bench at typ,
the checkerboard at the other corners and the inverse checkerboard were not
run. The offset of the smaller input pair was not simulated. The planted fault
sae_driver_length now gives the SAE driver's pull-up 10 um at 1.3 um length in
place of 10 um at 0.13 um, and the model bench was not rerun with it.

The back-to-back case of the access bench writes row 9 twice and then row 10,
every D bit changing at each write, and reads rows 9 and 10 back. It adds five
cycles, so the access bench runs 135 ns in place of 85 ns, about 60 % more
time at every corner.

7.6 What is left
----------------

Attempt 7 brings the power row from 305.7 to 253.9 uW, 3.9 uW above the limit.
The sources named below remain.

- The word line falls 0.44 ns after DONE at slow. Moving the cut nearer the
  rows, for example a cut line from DONE into each row_nor, needs a port on
  timing_control and row_decoder, which the model bench and the pin timing
  decks instantiate as they are.
- The delay cells and the NOR4 that keep the data latches shut through the
  restore switch in every write. The data latch gate draws 0.104 pJ a write
  against 0.012 pJ for the NOR3 of attempt 1 (build/pw_breakdown_a, the same
  tool at trapezoidal reltol 5e-4), about 4.6 uW.
- The 16 data latches switch their input stage whenever a D pin moves, and the
  bench changes D in every cycle.
- The four address flip-flops and the clock floor, which every cycle pays.

8 Sixth attempt, pass-gate data latches
=======================================

8.1 Change
----------

The kit latch sg13g2_dlhq_1 buffers D through an inverter of 0.84 and 0.55 um
into a clocked stage of 1 and 0.74 um, and gates its enable through two
inverters of its own. The bench moves every D pin in every cycle, so the 16
input inverters switched in every read. The data registers are now latches of
the project's own (xschem/data_latch.sch). The D pin drives the storage node
through a pass gate of 0.3 um devices, a storage inverter and a keeper clocked
off while the pass gate is open follow, and an output inverter of 0.5 and
0.75 um drives D_Q. One sg13g2_inv_2 at the top level makes the inverse
enable for all 16 latches. The enable gate, its two delay cells and the
clock buffer are those of section 7.1. Each latch holds 10 devices against
18 in the kit latch.

8.2 Result
----------

The power bench gives 233.2 uW at typ (read 2.49 pJ, write 2.16 pJ, idle
0.34 pJ a cycle, 16 Q toggles on every read, run dl_power, ``signoff sim
signoff/sram16x16.toml power --corner typ -j 1 --out build/signoff/dl_power``,
extracted array with schematic periphery). The access bench at slow and fast
on the same netlists gives the figures below.

============================== ================= ================= =================
Figure                         pw_access_slow_s1 dl_access_slow    dl_access_fast
                               (slow, section 7)
============================== ================= ================= =================
Read access (ns)               2.254             2.284             0.922
Back-to-back writes, wrong     0                 0                 0
bits
VDDP drop in the restore (%)   3.55              3.14              3.86
Lowest bitline of a read (mV)  182.9             206.0             215.6
Bitline droop, Q disturb       0, 0              0, 0              0, 0
============================== ================= ================= =================

The checkerboard at typ wrote and read its pattern with 0 wrong bits on the
same netlists (run nodeset_awake, made for the operating-point guesses and
started without them, 553.6 s).

8.3 Breakdown
-------------

The breakdown of run dl_power (``python3 tools/power_breakdown.py --run
build/signoff/dl_power/spec/power/typ --out build/dl_breakdown``, the deck's
trapezoidal integration at reltol 5e-4 without klu, 948.9 s of analysis on a
loaded machine) gives 233.1 uW. The parts that changed against section 7.4
are listed below.

==================================== ======= ======= ======= =======
Part                                 Read            Write
------------------------------------ --------------- ---------------
(pJ)                                 7.4     now     7.4     now
==================================== ======= ======= ======= =======
Data latches (16)                    0.387   0.172   0.194   0.004
Data latch gate                      n/a     0.045   0.104   0.140
All blocks, VDD and VDDA             2.757   2.501   2.320   2.161
==================================== ======= ======= ======= =======

The rest of the cycle splits as follows. The column periphery draws 1.150 pJ
a read and 0.807 pJ a write, the timing control 0.625 and 0.570 pJ, the
address flip-flops 0.141 pJ every access cycle, the periphery clock buffer
0.085 pJ every cycle, and the sequencer with its clock gate 0.109 pJ every
cycle. The Q outputs with their loads take 0.259 pJ a read and the write
drivers 0.528 pJ a write.

8.4 Standing of the row
-----------------------

The row is met, 16.8 uW under the limit, on the run of section 8.2. The aim
of 200 uW is not reached. What is left towards it is the word-line cut of
section 7.6 (the word line still falls about 0.44 ns after DONE at slow), the
enable gate's delay cells (0.14 pJ a write), and the address flip-flops and
clock floor that every cycle pays.


9 Write driver and output latch of fewer devices
================================================

The write driver of six devices and the output latch of 16 (simulation time,
section 9) were built to cut the CPU time of the whole-macro benches, and
their effect on the cycle energy was measured afterwards with ``make
power-breakdown`` (run pwr_power, breakdown in build/pwr, extracted array,
schematic periphery, trapezoidal at reltol 5e-4). The power bench gives
224.8 uW at typ against 233.2 uW in section 8.2. The cycle energies are
compared below.

======================================= ========= ========= =========
Cycle energy (pJ)                       Read      Write     Idle
======================================= ========= ========= =========
Section 8.3, run dl_power               2.50      2.16      0.34
Now, run pwr_power                      2.54      1.96      0.34
======================================= ========= ========= =========

A write draws 0.20 pJ less. The decoded write driver switched its NAND gates
and gate inverters in every write and held the high side through a PMOS from
VDDP (0.528 pJ a write in section 8.3). The stacks now draw nothing from a
supply in the write itself, and the discharged bitline is restored by the
precharge afterwards (0.352 pJ a write). The high side of each column is
restored by the flipping cell from VDDA, which now draws 0.238 pJ a write
against 0.05 pJ. The WEN line carries 1.2 um more gate a column and draws
0.208 pJ a write. The output latches with their Q drivers draw 0.532 pJ a
read, and the read grew by 0.04 pJ, which no run split further. The aim of
200 uW is not reached.


10 Clocked-inverter data latches and the read-back sequence
===========================================================

The pass-gate data latches of section 8 let a D pin held high asleep feed the
collapsed VDDP through the junction of the pass PMOS (failure note on data
pins that fed the periphery rail). Each latch now takes D through a clocked
inverter of 0.3 and 0.45 um devices in series with their clock devices, and
drives D_Q from the storage node through the output inverter of section 8.
The keeper is a clocked inverter from D_Q back to the storage node, so the
latch keeps ten devices and needs no storage inverter. The D pin sees two
gates, as wide as the former pass gate. While the latch is shut a moving D
switches only the inner node of each stack.

The power bench no longer reads rows that it never wrote. It writes rows 0, 9,
2, 11, 4, 13, 6 and 15 with the inverse of their checkerboard words and reads
each one in the access after the next write, so every read in the power
window returns a written word. Consecutive rows differ in parity, so every D
bit changes on each write and every Q bit on each read, and the rows alternate
between the two halves, so the address moves about as much as before. Its
figures at typ are given below (extracted array, schematic periphery).

=============================== =========== ======= ====== ====== ====== ==============
Bench and latch                 Power (uW)  Wrong   Read   Write  Idle   Run
                                            bits    (pJ)   (pJ)   (pJ)
=============================== =========== ======= ====== ====== ====== ==============
Former sequence, pass gate      224.8       n/a     2.54   1.96   0.34   pwr_power
Read-back, pass gate            226.042     0       2.59   1.92   0.62   in_pow_old
Read-back, clocked inverter     226.412     0       2.59   1.92   0.34   in_pow_new2
=============================== =========== ======= ====== ====== ====== ==============

The read-back sequence costs 1.2 uW, which no run split further, and the
clocked-inverter latch 0.4 uW. In run in_pow_old the idle cycle followed the
last read straight away and took the address and CE flip-flops' change, so the
idle cycle now comes one cycle later. Every run reads 16 Q toggles on every
read. The bench's trapezoidal setting at reltol 5e-4 reads 1.12 % more power
than gear at reltol 1e-4 (223.894 uW, 0 wrong bits, 588 CPU s, a copy of run
in_pow_new's deck in build/in_gear/power_typ), on the pessimistic side.
