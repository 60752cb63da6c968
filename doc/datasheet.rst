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

The blocks are arranged as shown below.

::

               A[3:0] CE WE D[15:0]         CLK  PD RST_N
                    |                          |    |
             input flip-flops (VDDP)       sequencer (VDD) ---> READY
                    |                          | SLEEP  CLAMP
      +-------------+-------------+            |        |
      | row decoder | 16 x 16 array  | replica |   header -> VDDP
      | NOR + WL    | 6T, VDDA       | column  |        |
      | drivers,    +----------------+---------+   WL and Q clamps
      | clamps      | precharge + EQ | replica |
      |             | write drivers  | detect  |--> timing control
      |             | sense amps     |         |    (PRE_N WLEN SAE WEN)
      +-------------+-------+--------+---------+
                            Q[15:0]

The array with its replica and dummy columns is drawn by a script and
extracted. The picture below is the drawn array (layout, not a simulation).

.. image:: array_layout.png
   :width: 60 %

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

Kit flip-flops on VDDP take A, CE and WE on the rising edge. D is taken by
16 data latches of the project's own, which open in the low phase before a
write, once WEN of the previous access has fallen, and close on the edge. Each
latch takes D on a clocked inverter, so every input pin reaches only gates on
VDDP and no level on a pin can feed the periphery rail while the header is
off. The CE flip-flop takes CE and READY, so an access starts only on an edge
at which READY is high. A delay matched to a flip-flop and a predecoder gives
CLK_D, and the word line rises on CLK_D. PRE_N turns the precharge off at the
edge, so the bitlines float until the word line rises. In a read the replica
bitline falls through the detector's trip point, and DONE fires SAE and ends
the word line through a NAND of WLEN and DONE. The output latches take the
sense amplifiers only while SAE is high. Each bitline pair is shielded by a
VSS line between BL and BLB, so the high bitline holds its level while the
low one falls. The sense amplifier's foot is precharged while SAE is low, so
its input pair stays off and cannot tie SN to SNB before SAE. In a write the
word line stays up for the whole high phase, and each write driver pulls one
bitline low through a WEN device at the bitline over a data device at VSS,
while the other bitline floats at its precharge level. The sense nodes are
isolated from the bitlines while WEN is high. After CLK falls the word line
falls first, then the write drivers release, then the precharge returns. A
MIM capacitor of 1.8 pF on VDDP feeds the bitline restore.

The diagram below shows a write followed by a read of the same row. The
symbols are those of the timing table in section 3.3, where the D window
(t_sd, t_hd) takes the place of t_s and t_h. Q changes only in a read, while
SAE is high, and holds through writes and idle cycles.

::

                     |<--------------- t_cyc --------------->|
                      ________________                        ________________
   CLK       ________|                |______________________|                |____
                     |<---- t_ch ---->|<------- t_cl ------->|
                 t_s |<- t_h ->|                         t_s |<- t_h ->|
   A, CE, WE ==X=====|=========X=======================X=====|=========X==========
   and D         write row r, data D                       read row r
                                                             |<-- t_acc -->|
   Q         ================== previous word =============================X== row r

In a read CE is high and WE low at the edge, and Q shows the word after the
read access time t_acc. In a write CE and WE are high, and D is taken on the
edge through the data clock gate, so its window lies later than that of A,
CE and WE. Inputs may change anywhere outside their setup and hold window.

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

PD is sampled by the sequencer through its clock gate, so awake it has a
setup and hold window of its own against CLK (section 3.3). Asleep, the clock
gate opens again within the low phase that follows a PD fall. A PD fall
within the gate window before a rising edge wakes the sequencer on that edge
or on the next one, never with a short clock pulse, and a PD fall before that
window wakes it on that edge. Edge m therefore comes at
most one clock period plus the gate window t_gw after the wake request. The
first access is accepted on edge m+2 and its read data follows one access
time later, so wake-up takes at most t_gw + 3 t_cyc + t_acc, 33.2 ns at slow
and 31.4 ns at fast with a 10 ns period, against the specification's 40 ns.

RST_N puts the sequencer in the state after edge m. It is asserted
asynchronously and must be released synchronously to CLK by the system, at
least one clock period after it fell, which covers the VDDP ramp, and outside
the recovery and removal window of section 3.3. The first rising edge after
the release acts as edge m+1 and is refused, and the next edge accepts an
access. The sequencer, its clock gate and the header are described in the
sequencer and header sizing notes.

The wake bench drops PD 0.40 ns before a rising edge of the clock source,
inside the gate window, so that edge refuses the wake and the next one acts
as edge m. The plot below is an earlier wake-up of the whole macro at the
typical corner, from a settled sleep, with PD falling just after a rising
edge and an all-ones word read from row 5 (wake bench run pt_wake_plot,
extracted array, schematic periphery), made before the data latches and the
PD placement changed.

.. image:: wake.png
   :width: 80 %

3.3 Timing at the pins
----------------------

The timing of the pins is given below at the slow corner (ss, 1.08 V, 85 C)
and the fast corner (ff, 1.32 V, -40 C). Each figure comes from a search over
the input edge on transistors, measured at the pins with the inputs driven
through kit buffers, and the table is typed by tools/datasheet_tables.py from
the record of those searches in doc/runs/pin_timing.csv (runs pv_power,
pv_inputs2 and pv_phases, pin timing note). The setup, hold, recovery, removal
and pulse figures come from runs of the input registers, loaded by the 16
columns, and of the power control on the schematic netlists with estimated
wire loads. The CLK phases and CLK to Q come from the whole macro with the
extracted array. These runs were made before the bitline shield, the shorter
word-line end, the sense amplifier's foot precharge and the VDDP capacitor,
which leave the input path unchanged. Each figure is the worst over its
searches, rounded up to 10 ps. A negative setup time means that the input
may change after the rising edge of CLK, and a negative hold time that it may
change before it.

.. table-start: pin_timing

====== ========================================= ========= ========= =====================
Symbol Parameter                                 slow (ns) fast (ns) Note
====== ========================================= ========= ========= =====================
t_cyc  CLK period                                10        10        100 MHz
t_ch   CLK high phase, shortest                  0.65      0.35      whole macro
t_cl   CLK low phase, shortest                   3.35      1.40      whole macro
t_s    A, CE, WE setup before CLK rises          0.62      0.18
t_h    A, CE, WE hold after CLK rises            0.18      0.08
t_sd   D setup before CLK rises                  0.11      -0.04     D latched
t_hd   D hold after CLK rises                    0.26      0.11      D latched
t_acc  CLK to Q, read access                     2.20      0.90      whole macro
t_spd  PD setup before CLK rises, awake          0.21      0.07
t_hpd  PD hold after CLK rises, awake            0.09      0.05
t_gw   PD fall asleep, gate window               0.96      0.44      that edge or the next
t_rec  RST_N recovery, rise before CLK rises     0.07      0.02
t_rem  RST_N removal, rise after CLK rises       -0.01     0.01
t_rst  RST_N low pulse                           10        10        one clock period
t_rstc RST_N low pulse that resets the sequencer 0.22      0.09      circuit alone
t_gclk CLK to the sequencer's clock GCLK         0.160     0.074     clock gate latency
====== ========================================= ========= ========= =====================

.. table-end: pin_timing

Clock to Q is the read access time of section 4.1 at each corner. The
shortest RST_N pulse that the system must give is one clock period, because
a reset while asleep turns the header on and VDDP must be restored before the
first edge after the release lets CLAMP fall. The circuit alone resets with
the far shorter pulse t_rstc.

The table gives the measured worst at each corner. The limits that the
system must meet add a guard band of 50 ps to every hold, recovery, removal,
gate window and shortest phase and to the setup of A, CE, WE and D, and of
60 ps to the setup of PD, for example a RST_N removal of 0.04 ns at slow and
a PD hold of 0.10 ns at fast. The model of the macro and the flow of the
sequencer check these guarded limits, which ``make pin-timing`` writes into
model/pin_timing.svh and flow/pin_timing.tcl from the same runs. With 50 ps
on PD setup the flow read -0.007 ns of setup slack at slow from PD to the
SLEEP flip-flop, whose Liberty asks more than the transistors, so that guard
band is 60 ps (flow run fl_final: PD setup slack 0.003 ns at slow and
0.042 ns at fast).

4 Characteristics
=================

4.1 Rows of the specification
-----------------------------

The rows of the specification are listed below from the sign-off run of commit
3200347 on 2026-12-26 (``make signoff`` on both configurations in the
development checkout, SIGNOFF PASS for sram16x16 with 40 of 40 rows and 4 of 4
faults, and for sram_array), typed by tools/datasheet_tables.py from its
record in doc/runs/sram16x16.csv. Each figure is a transistor-level transient.
Where the source says extracted, the macro is simulated with the array
extracted from its layout (capacitance only) and the periphery schematic with
estimated wire loads. The split bench runs a schematic column slice loaded by
the capacitance of the extraction. Rows with samples give the worst of their
mismatch samples at each corner.

.. table-start: spec_rows

============================================= ============ ================ ===== ===== ===== ===== ===== ============
Row                                           Limit        Source           typ   slow  fast  sf    fs    Status
============================================= ============ ================ ===== ===== ===== ===== ===== ============
Checkerboard at typical, wrong bits           0            extracted array  0                             met
Checkerboard at every corner, wrong bits      0            extracted array  0     0     0     0     0     met
Read access, CLK to Q (ns)                    at most 4    extracted array  1.39  2.24  0.91  1.72  1.80  met
Bitline split at SAE (mV)                     at least 100 schematic slice  405.4 324.8 467.8 306.4 403.0 met
Sense errors                                  0            schematic slice  0     0     0     0     0     met
Read SNM at 1.08 V (mV)                       at least 100 schematic cell   155.8 168.1 146.3 200.3 106.0 met
Wake-up to first correct data (ns)            at most 40   extracted array  31.7  32.5  31.2  32.0  32.0  met
Power-down leakage, 1.32 V, 85 C (nA)         at most 384  extracted array              382.8             met
Power at 100 MHz, every Q and D toggling (uW) at most 250  extracted array  237.5                         met
Model access error (%)                        at most 10   model, extracted 0.42  0.24  1.11  0.27  1.00  met
Retention at 0.8 V, wrong bits                0            extracted array  0     0     0     0     0     stretch, met
============================================= ============ ================ ===== ===== ===== ===== ===== ============

.. table-end: spec_rows

The model row compares the model's read access, from
parameters of block runs at the same corner, with one read of row 15 on the
whole macro with the extracted array (section 10).

The rows of the sequencer's logic are listed below, from the same run. Each
runs once, since no process corner changes the logic.

.. table-start: logic_rows

==================================== ========== ============== ====== ======
Row                                  Limit      Source         Figure Status
==================================== ========== ============== ====== ======
Logic bench, failed checks           0          model          0      met
Reset test, unknown outputs          0          RTL, netlist   0      met
Flow violations                      0          routed netlist 0      met
Worst slack at slow, 5 % derate (ns) at least 0 routed netlist 0.003  met
Worst slack at fast, 5 % derate (ns) at least 0 routed netlist 0.042  met
==================================== ========== ============== ====== ======

.. table-end: logic_rows

The split and sense rows come from the split bench, one column slice with the
replica column and the timing control, loaded by the capacitance that the
extraction gives for the other columns. The read SNM row is judged on the
bitcell schematic. The leakage and power rows are met. Their attempts are
described in the power breakdown note, sections 6 to 9, and the sequencer
note, section 6.

The read access of the same run is plotted below against the corner.

.. image:: access_corners.png
   :width: 60 %

The replica-timed read and the read butterfly below are single runs of the
split bench at sf and of the snm bench at fs, both schematic (``make plots``,
runs plots_split and plots_snm), made before the bitline pair was shielded.
In this sample the high bitline falls too, by 0.29 V before the word line
ends, through the 8.1 fF between BL and BLB of the unshielded array. On the
shielded array the high bitline stays at 1.085 V or above at sf (run
mg_split).

.. image:: read.png
   :width: 70 %

.. image:: butterfly.png
   :width: 45 %

4.2 Project rows
----------------

The project's own rows, one or more for each review finding, are listed
below from the same run. The sense amplifier's offset rows come from 100
samples at each corner of one amplifier with its bitlines, SAE load and
output latch, and the sigma row gives the simulated offset's sigma.

.. table-start: project_rows

============================================ ============ ================ ===== ===== ===== ===== ===== ======
Row                                          Limit        Source           typ   slow  fast  sf    fs    Status
============================================ ============ ================ ===== ===== ===== ===== ===== ======
Model read access at typical (ns)            at most 1.5  model, extracted 1.392                         met
Routed cells no bench simulates              0            routed netlist   0                             met
Inverse over the checkerboard, wrong bits    0            extracted array  0     0     0     0     0     met
Bitline droop before the word line (mV)      at most 50   extracted array  0.0   0.0   0.0   0.0   0.0   met
VDDP drop in a read or restore (%)           at most 5    extracted array  4.03  3.78  4.40  3.87  3.99  met
Q bits moved by a write of the inverse       0            extracted array  0     0     0     0     0     met
Back-to-back writes read back, wrong bits    0            extracted array  0     0     0     0     0     met
Failed writes under mismatch                 0            extracted loads  0     0     0     0     0     met
Written node at word-line fall (% VDDA)      at least 90  extracted loads  97.4  97.5  97.3  97.6  97.3  met
VDDP at the wake request (mV)                at most 100  extracted array  5.3   23.4  9.7   23.4  6.7   met
Wake by RST_N, wrong bits                    0            extracted array  0                             met
Entry and wake, storage nodes changed        0            extracted array  0     0     0     0     0     met
Sleep current, CLK running less low (nA)     at most 5    extracted array              2.14              met
RST_N asleep with PD high, to SLEEP (ns)     at most 50   extracted array  9.93                          met
Sense amplifier offset, worst sample (mV)    at most 50   schematic        30.3  27.8  31.6  27.2  29.1  met
Sense amplifier offset, sigma (mV)           at most 20   schematic        11.2  10.6  11.5  10.8  11.0  met
Split at SN and SNB at SAE (mV)              at least 100 schematic slice  211.7 175.7 245.0 180.0 193.6 met
Winning sense node, lowest level (mV)        at least 600 schematic slice  746.2 681.4 814.2 711.1 650.1 met
Read row cells flipped by a read             0            schematic slice  0     0     0     0     0     met
VDDP asleep, every CLK and pin level (mV)    at most 100  extracted array              4.1               met
Input pin current asleep (nA)                at most 5    extracted array              3.77              met
Power bench words read back wrong, bits      0            extracted array  0                             met
Power bench Q toggles between reads          at least 16  extracted array  16                            met
Model directed cases that fail               0            model            0                             met
Model parameters against committed files (%) at most 1    model, extracted 0.00  0.00  0.00  0.00  0.00  met
============================================ ============ ================ ===== ===== ===== ===== ===== ======

.. table-end: project_rows

4.3 Power
---------

The power bench reads 2.53 pJ a read, 1.71 pJ a write and 0.34 pJ an idle
cycle from VDD, and 0.24 pJ a write from VDDA, with all 16 Q bits toggling on
every read (CI run of commit f712399, typical corner, extracted array). This
is 225 uW for alternating reads and writes at 100 MHz.

The energy of each block in a read, a write and an idle cycle is plotted
below from a breakdown of the power bench's deck at the typical corner with a
zero-volt probe in each block's supply branch (power breakdown note, section
9, run pwr_power with the breakdown in build/pwr, extracted array, schematic
periphery, 224.7 uW). The column periphery and the timing control take 1.79
of the 2.54 pJ of a read. In a write the timing control (0.63 pJ), the column
periphery (0.36 pJ, most of it the precharge restoring the written bitline)
and the array from VDDA (0.24 pJ) take the largest shares, and the data
latches with their enable gate 0.14 pJ. The idle floor of 0.34 pJ is the
clock buffer, the input flip-flops, the timing control's clock delay and the
sequencer with its clock gate.

.. image:: power_split.png
   :width: 80 %

4.4 Power-down leakage
----------------------

The power-down leakage is the worst over CLK running, held low and held
high, each with every input pin low and with A, CE, WE and D high. That worst
case, CLK held high with the pins high, draws 382.8 nA at fast, 1.32 V and
85 C and splits as listed below (leakage bench, extracted array, run
lk_fix2). With CLK held low it draws 382.4 nA, and with CLK running 380.3 nA.
The array leaks about 1.0 nA a cell with the bitcell pull-down of 0.35 um,
and most of the always-on current is the three state flip-flops and the READY
latch of the sequencer.

======================================= ========== ==================================
Part                                    Current    Source
======================================= ========== ==================================
Array and active replica cells (VDDA)   256.6 nA   leakage bench, VDDA current
Header, VDD to the collapsed VDDP       18.6 nA    leakage bench, header channel
Sequencer, clock gate, header driver    103.8 nA   leakage bench, VDD less the header
Input pins held high, CLK among them    3.8 nA     leakage bench, pin sensors
Whole macro                             382.8 nA   limit 384 nA
======================================= ========== ==================================

The always-on side splits by kit cell as given in the sequencer note,
section 6 (kit cells in their sleep state, cell leakage table, schematic).
It also carries the gate current that SLEEP and CLAMP drive into the clamps
(failure note on the leakage with CLK held). The plot below shows both
splits.

.. image:: leakage_split.png
   :width: 80 %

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
pin_timing.rst           Setup, hold, recovery, removal and phase searches
model.rst                Real-number model, its block runs and its rules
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
checkerboard\_  From the checkerboard stored, all rows written with the inverse and
inverse         read
access          Row 15 and row 0 read after the opposite word, CLK to Q on every
                bit; Q held while the inverse of Q is written; bitline droop from
                the edge to the word line after a write; VDDP during restores
split           One column slice with the replica column and the real timing
                control, split at SAE at the bitlines and at SN and SNB, sense
                decision, winning node, high bitline, read row's cells after the
                read, current ratio
sense_offset    One sense amplifier with its bitlines, SAE load and output latch,
                input offset by bisection, and the output latch's switching level
snm             Bitcell butterfly in read condition, largest square
write_margin    Both values written into one cell of the drawn column, with the
                extracted loads and the other 15 cells, the high-side bitline and
                the written node at the word-line fall
wake            From a settled sleep, PD falling 0.34 ns before an edge that refuses
                it, all-ones read
wake_reset      Wake by a one-period RST_N pulse released 1 ns before an edge;
                writes on the next two edges refused, later ones accepted, rows
                5 and 6 read and all 256 storage nodes compared, VDDP when CLAMP
                falls
reset_asleep    RST_N pulsed while asleep with PD high, SLEEP must return
pd_entry        Last write and a write on edge n, entry, wake, 256 storage nodes
leakage         Six sleeping macros, CLK running, held low and held high, each with
                every input pin low and with A, CE, WE and D high, the current of
                the pins held high counted
power           Alternating writes and reads at 100 MHz, every D bit and every Q bit
                changing each time, each read returning the row written one access
                before, cycle energies from VDD and VDDA
retention       As wake, with VDDA lowered while asleep, rows 0, 1 and 5 read and
                all 256 storage nodes compared
array_swing     Extracted array alone, word line 3 and RWL raised, the smallest main
                bitline swing when RBL falls through 0.55 of VDD
model_cases     The model in Icarus with the RTL and the synthesised sequencer, 28
                directed cases of the unknown-value rules
=============== ====================================================================

7 Simulation time
=================

The CPU time of every ngspice run of the last whole CI run, by bench, is
printed by ``.ci/run`` (tools/cpu_table.py) and kept in the simulation time
note, with the integration settings of each bench and the runs that chose
them. The sign-off run of commit 3200347 took 208.1 CPU minutes of ngspice
on 8 cores, and the CI run of commit 08e5d88 (``.ci/run`` on a clean clone
with an empty HOME, 1,897 s, SIGNOFF PASS for both configurations, the same
figure in every row and corner of section 4) took 220.1, over the budget of
200. The longest run, a checkerboard pass, took 10.4 minutes against 20
(simulation time note, section 12). The budget stands on the pending list.
Most of the rise from the 156.7 minutes of the run of commit 8756eed is the
slower machine.

8 Layout and crossings
======================

The array with its replica and dummy columns is drawn by a Magic script and
signed off alone by signoff/sram_array.toml, with the kit's DRC and LVS and
the bitline swing at the replica trip (array layout note). Every macro bench
simulates this array as extracted, with capacitance only. The periphery is
not drawn. Each block's shortest bench was also run outside CI at ss and
-40 C, at ff, 1.08 V and 85 C, and with the passives against the transistors
(crossings note). Every row held there with the bitcell pull-down of 0.4 um,
with the lowest read SNM of 103.7 mV at ff, 1.08 V, 85 C. With the present
pull-down of 0.35 um that crossing gives 92.9 mV in the worst of 30 samples
(crossings note, section 5). A longer access device or pull-up reaches
100 mV there, but each takes the power-down leakage over its limit, because
off-current rises with channel length in this kit (crossings note, section
5.1), so the crossing stands open on the pending list. The sleeping macro has
no operating point at ss and -40 C, so that wake run needed a node shunt and
is listed as open. Each bitline pair is shielded by a VSS line on Metal2
between BL and BLB, which takes their coupling from 8.05 to 0.16 fF (array
layout note).

9 Open items
============

The rows and parts still open are listed in signoff/pending, which CI prints.
Every row of the specification is met at its corners in the sign-off run of
commit 3200347 on 2026-12-26 (``make signoff`` on both configurations in the
development checkout, SIGNOFF PASS for sram16x16 with 40 of 40 rows and 4 of 4
faults, and for sram_array). Two crossings stay open, the wake run at ss and
-40 C and the read SNM at ff, 1.08 V, 85 C, and so does the CPU budget of the
benches.

10 Real-number model
====================

model/sram16x16.sv is a real-number SystemVerilog model of the macro for the
processor's own simulations. It has the macro's ports, with VDD and VDDA as
real inputs in volts, holds the 16 words as bits and instances the sequencer
of rtl/sequencer.sv unchanged, so that the synthesised netlist can be
compiled in its place. Its files are listed below.

======================== ==========================================================
File                     Content
======================== ==========================================================
model/sram16x16.sv       The model
model/params/CORNER.svh  Parameters of the read path, the clock gate and the header
                         ramp at typ, slow, fast, sf and fs, from block runs of the
                         transistors at that corner (model bench)
model/pin_timing.svh     The timing windows of section 3.3, worst over slow and fast
======================== ==========================================================

The corner is chosen at compile time, and the compile line and the
hierarchical reference to the stored words are given in the model note,
section 2. The model carries the read access as the sum of the word-line,
replica, sense-enable and output terms, the header ramp of VDDP on a wake-up,
the clock gate and the sequencer's edge table. Inputs that change inside their
setup and hold window, a PD change inside its window, RST_N released inside
recovery or removal or pulsed shorter than its minimum, a CLK phase shorter
than its minimum, an access before VDDP is restored and a split below the
sense offset all give unknown values, as listed in the model note, section 4.

The model does not carry a separate access time for each bit or row, any
scaling of its times with supply or temperature inside a corner, write timing
beyond the edge and the hold window, power, leakage or mismatch. Its read
access is compared with the whole macro on the extracted array at every
corner by the model row of section 4.1, as plotted below (model bench, model
against the extracted transistors).

.. image:: model_access.png
   :width: 60 %
