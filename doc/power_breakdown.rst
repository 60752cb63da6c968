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
Data flip-flops                    VDDP       xffd0 to xffd15
Timing control                     VDDP       xtiming
Row decoder                        VDDP       xrows
Column periphery                   VDDP       xcolumns, split into precharge, write
                                              drivers, sense amplifiers, output latches
Array and replica column           VDDA       xarray
Sequencer clock gate, sequencer    VDD        xgate, xsequencer inside xpower
Header                             VDD        xheader, less the charge it delivers on VDDP
================================== ========== ==========================================

A second set of probes sits in series with signal lines. The clock line CLKP
has one branch a group of loads, and SAE, WEN, PRE_N and WLEN_N are probed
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
integration settings. The tool stops with an error when an instance on a rail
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
