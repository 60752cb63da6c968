=====================
Timing at the pins
=====================

1 Method
========

Every timing figure of the pins is found on transistors by a search over the
time of one input edge against the rising edge of CLK. Each search is a
bisection with a fixed count of steps between an offset that passes and one
that fails. The first two trials check both ends of the bracket, and a search
whose ends do not behave stops with an error, so no undecided search gives a
figure. The figure is the offset of the last passing trial, measured between
the 50 % crossings of the input and of CLK at the macro pins, so it is on the
safe side of the boundary by at most the last step.

The searches run outside CI through ``signoff sim`` on the configuration
benches/pin_timing/pin_timing.toml, which includes the project's configuration
and adds three command benches (pin_power, pin_inputs and pin_phases). signoff
supplies the corner's models, temperature and supply, and the driver
benches/pin_timing/pin_timing.py writes each trial deck, runs ngspice on it
with one thread and judges the waveform. Inputs and CLK come from the bench's
kit buffers (sg13g2_buf_1 and sg13g2_buf_4 on their own supply) fed by 0.1 ns
edges, and VDD is fed through 0.5 ohm, as in benches/bench_io.inc.

1.1 Input path
--------------

A, D, CE and WE are searched in a run of their input path
(benches/pin_timing/pin_paths.sp, subcircuit input_path). Its registers are
the macro's own: the subcircuit input_registers of spice/input_registers.sp,
which the top level instances too, holds the periphery clock buffer, the CE
and READY gate, the six CE, WE and address flip-flops, the data latch gate
and the 16 data latches with their top-level wires. The input path adds the
loads that these outputs drive in the macro: the timing control and the row
decoder with their wires on the flip-flop outputs and CLKP, and the 16
columns of column_io with their wires on the latch outputs, so each latch
drives its write driver's data gates and the column wire as well as its own
wire. The columns also load WEN, PRE_N, SAE, CLAMP and SLEEP. No array is
attached, so RBL stays precharged and SAE never rises. The power control
supplies READY, CLAMP, SLEEP and VDDP through the header. The data latches
are open in the low phase before a write and close at the edge, so D has a
window of its own.

One run carries four trials of each searched input: a setup and a hold trial
for each direction. A trial takes two edges. The first takes the opposite
value with wide margins, and the second is the tested edge. A0, CE and WE are
searched together in one deck with D held, and D0 in a second deck with WE
high. A write trial of WE also checks that its own data latch takes new data
on the tested edge, so the window of WE covers the data latch gate as well as
the WE flip-flop. The input decks run the trapezoidal rule at reltol
5e-4, which gave clock-to-output delays 1.2 % longer than gear at reltol 1e-4
on the same deck at slow.

1.2 Power control
-----------------

PD and RST_N reach only the sequencer, whose clock comes through the clock
gate, so they are searched in a run of the power control (subcircuit
control_path): the clock gate, the synthesised sequencer from
build/sequencer/sequencer.spice and the header, with the wire loads of SLEEP,
CLAMP and READY and the gates that these lines drive in the macro. These are
the 16 output latches with their Q clamps, the 17 word-line clamps, the CLAMP
inverter, the CE and READY gate and the periphery clock buffer. These runs
keep the signoff setting, gear at reltol 1e-4.

PD is searched from the three awake states on both of its edges: a rise and a
fall in ACTIVE, a rise and a fall in WAKE after a reset, and a fall in DRAIN.
In WAKE all three state bits follow PD, which is the case of design review
finding R21. RST_N is released near an edge with PD low and with PD high,
which gives its recovery and removal. The shortest RST_N pulse is searched
from ACTIVE with READY high, once inside the high phase and once inside the
low phase.

Asleep, the gate's window is the time before a rising edge within which a PD
fall may wake the sequencer on that edge or on the next. It is found by a
bisection whose passing trials wake on that edge with a full GCLK pulse. A
scan of eight trials in fixed steps then runs from just outside the window to
0.3 ns after the edge, and each trial must wake cleanly on one of the two
edges. The clock gate's CLK-to-GCLK delay is measured in an awake run of the
same circuit.

1.3 CLK phases
--------------

The shortest CLK high and low phases are searched on the whole macro with the
extracted array (pin_phases, with the array from the signoff netlist), the
periphery schematic and the awake operating-point guesses of the access bench.
One phase is searched with the other at 5 ns. After a reset release, seven
accesses run at the trial phases: a write of row 15 that flips every cell, a
read of row 0 right after it, so the low phase must restore bitlines from a
full write swing, a read of row 15, two writes that flip rows 0 and 15, and
two reads. Every read returns the inverse of the previous Q. These decks run
the trapezoidal rule at reltol 5e-4 with KLU, as the access bench does.

2 Pass criteria
===============

A trial passes by what the circuit does, as listed below. The reference delay
is that of the same trial at the passing end of its bracket, where the input
changes 0.8 ns away from the edge.

=================== ===========================================================
Search              A trial passes when
=================== ===========================================================
A, CE, WE setup     The flip-flop takes the new value at the tested edge: its
                    output crosses 50 % once, in the right direction, within
                    1.1 times its reference delay, and stays there
A, CE, WE hold      The same, with the value held before the change
D setup and hold    The same for the data flip-flop, clocked by DCLK
WE with a write     In addition, the data flip-flop of that trial takes its new
                    data at the tested edge within 1.1 times its reference delay
PD setup and hold   SLEEP, CLAMP and grant each end at the next state of the
                    sequencer's table for the PD level taken. A bit that changes
                    crosses 50 % once within 1.1 times its reference delay, a bit
                    that holds never crosses, and READY does not move in the high
                    phase and has its new value before the next edge
RST_N recovery      The edge after the release acts as edge m+1 (state ACTIVE, or
                    ASLEEP with PD high), by the PD rule above
RST_N removal       The edge after the release leaves the state in WAKE with no
                    bit moving, and the next edge acts as edge m+1
RST_N pulse         After the pulse the state is WAKE with READY low, and the
                    next edge acts as edge m+1
Gate window         Asleep, the edge after the PD fall wakes the sequencer (WAKE)
                    with a first GCLK high phase of at least 2.5 ns
Gate scan           As the window, or no GCLK pulse above 0.3 VDD on that edge,
                    the state held, and a clean wake on the next edge
CLK phases          Every Q bit of every read within 0.3 VDD of its word at the
                    next rising edge plus 0.2 ns, and all 256 storage nodes within
                    0.3 VDDA of their words at the end
=================== ===========================================================

3 Results
=========

The figures at slow (ss, 1.08 V, 85 C) and fast (ff, 1.32 V, -40 C) are listed
below, each the worst over the searches that give it. They are transistor
figures from the schematic periphery and the synthesised sequencer with
estimated wire loads. The CLK phases and clock to Q come from the whole macro
with the extracted array. Clock to Q is the last read of the phase runs at
5 ns high and 5 ns low. It agrees with the access bench of the CI run of
commit 0e98bab (2.06 and 0.84 ns).

=========================== ========= =========
Figure                      slow (ns) fast (ns)
=========================== ========= =========
A, CE, WE setup             0.197     0.079
A, CE, WE hold              0.083     0.038
D setup                     -0.392    -0.172
D hold                      0.586     0.248
PD setup, awake             0.328     0.135
PD hold, awake              0.136     0.054
RST_N recovery              0.044     0.007
RST_N removal               -0.008    0.006
RST_N low pulse, circuit    0.212     0.089
PD fall asleep, gate window 0.405     0.178
CLK high phase, shortest    0.594     0.350
CLK low phase, shortest     2.503     1.100
CLK to Q, nominal phases    2.066     0.836
CLK to GCLK, clock gate     0.164     0.071
=========================== ========= =========

Every search is listed below with the trial that gave its figure. The trial
names are decks in the run folders listed below, under spec/BENCH/CORNER/PART
(for example build/signoff/pin_timing_power/spec/pin_power/slow/power).

=============================== ========== ====================================================================== =====
Run folder                      Bench      Searches                                                               Steps
=============================== ========== ====================================================================== =====
build/signoff/pin_timing_power  pin_power  PD, RST_N recovery and removal, gate window and scan, clock gate delay 7
build/signoff/pin_timing_pulse  pin_power  RST_N pulse, judged 2.5 ns after the fall                              7
build/signoff/pin_timing_inputs pin_inputs A0, CE, WE and D0                                                      7
build/signoff/pt_phases_c5      pin_phases CLK phases and clock to Q at slow                                      5
build/signoff/pt_phases_fast_c5 pin_phases CLK phases and clock to Q at fast                                      5
=============================== ========== ====================================================================== =====

======================= ================== ========= ========= =====================================================
Search                  Figure             slow (ns) fast (ns) Passing trial, slow / fast
======================= ================== ========= ========= =====================================================
a0_hold_fall            input_hold         0.029     0.020     inputs_8 / inputs_8
a0_hold_rise            input_hold         0.083     0.033     inputs_8 / inputs_6
a0_setup_fall           input_setup        0.081     0.020     inputs_6 / inputs_2
a0_setup_rise           input_setup        0.073     0.030     inputs_8 / inputs_8
ce_hold_fall            input_hold         -0.079    -0.028    inputs_6 / inputs_8
ce_hold_rise            input_hold         -0.013    -0.003    inputs_8 / inputs_8
ce_setup_fall           input_setup        0.167     0.065     inputs_8 / inputs_6
ce_setup_rise           input_setup        0.197     0.079     inputs_8 / inputs_8
clk_high                clk_high           0.594     0.350     clk_high_5 / clk_high_6
clk_low                 clk_low            2.503     1.100     clk_low_6 / clk_low_5
clock_to_q              clock_to_q         2.066     0.836     clk_low_0 / clk_low_0
d0_hold_fall            data_hold          0.453     0.196     data_8 / data_8
d0_hold_rise            data_hold          0.586     0.248     data_8 / data_8
d0_setup_fall           data_setup         -0.486    -0.198    data_8 / data_8
d0_setup_rise           data_setup         -0.392    -0.172    data_7 / data_8
gate_delay              clock_latency      0.164     0.071     gate_delay / gate_delay
gate_scan               gate_scan_failures 0.000     0.000      /
gate_window             gate_window        0.405     0.178     gate_window_8 / gate_window_8
pd_fall_active_hold     pd_hold            0.012     0.016     pd_fall_active_hold_7 / pd_fall_active_hold_7
pd_fall_active_setup    pd_setup           0.013     0.009     pd_fall_active_setup_2 / pd_fall_active_setup_2
pd_fall_drain_hold      pd_hold            -0.026    0.004     pd_fall_drain_hold_8 / pd_fall_drain_hold_8
pd_fall_drain_setup     pd_setup           0.138     0.059     pd_fall_drain_setup_7 / pd_fall_drain_setup_6
pd_fall_wake_hold       pd_hold            -0.026    0.004     pd_fall_wake_hold_8 / pd_fall_wake_hold_8
pd_fall_wake_setup      pd_setup           0.176     0.072     pd_fall_wake_setup_8 / pd_fall_wake_setup_8
pd_rise_active_hold     pd_hold            0.047     0.028     pd_rise_active_hold_8 / pd_rise_active_hold_8
pd_rise_active_setup    pd_setup           -0.010    -0.003    pd_rise_active_setup_7 / pd_rise_active_setup_8
pd_rise_wake_hold       pd_hold            0.136     0.054     pd_rise_wake_hold_6 / pd_rise_wake_hold_8
pd_rise_wake_setup      pd_setup           0.328     0.135     pd_rise_wake_setup_8 / pd_rise_wake_setup_7
rst_pulse_high          rst_pulse          0.212     0.089     rst_pulse_high_8 / rst_pulse_high_8
rst_pulse_low           rst_pulse          0.177     0.078     rst_pulse_low_7 / rst_pulse_low_7
rst_release_pd_recovery rst_recovery       0.032     0.007     rst_release_pd_recovery_6 / rst_release_pd_recovery_8
rst_release_pd_removal  rst_removal        -0.008    0.006     rst_release_pd_removal_7 / rst_release_pd_removal_2
rst_release_recovery    rst_recovery       0.044     0.007     rst_release_recovery_8 / rst_release_recovery_8
rst_release_removal     rst_removal        -0.008    0.006     rst_release_removal_7 / rst_release_removal_2
we_hold_fall            input_hold         0.028     0.013     inputs_6 / inputs_7
we_hold_rise            input_hold         0.080     0.038     inputs_5 / inputs_6
we_setup_fall           input_setup        0.083     0.024     inputs_8 / inputs_8
we_setup_rise           input_setup        0.087     0.037     inputs_8 / inputs_7
======================= ================== ========= ========= =====================================================

Each figure lies on the safe side of its boundary by at most one step of its
bisection: 12.5 ps for the power control and the input path, 9 ps for the
RST_N pulse and 0.15 ns for the CLK phases. The offsets are commanded at the
buffer inputs and measured at the pins, so a figure differs from the
commanded offset by the skew of the two kit buffers, 25 to 35 ps.

Almost every setup and hold boundary is set by the delay rule, not by a
wrong value: one step inside the window the flip-flop still takes the right
value, but more than 10 % late. D lies about 0.5 ns later than A at slow,
because DCLK comes through the data clock gate, so its setup is negative and
its hold of 0.59 ns is the largest input figure. CE passes the CE and READY
gate before its flip-flop, so its setup is the largest and its hold is
negative.

The PD setup is largest for a rise in WAKE, where SLEEP's next state goes
through two gates, and the PD hold is largest for the same rise, the case of
design review finding R21. There the boundary is again set by delay: at the
first failing trial of that search the state still ended at ACTIVE, with
grant 11 % late at slow. The RST_N recovery and removal are both within
50 ps of the edge.

Asleep, a PD fall more than 0.41 ns (slow) or 0.18 ns (fast) before a rising
edge wakes the sequencer on that edge. In the scan, every PD fall from inside
the window to 0.3 ns after the edge woke it cleanly on the next edge, with no
short GCLK pulse and no failure, at both corners.

The shortest CLK high phase fails by a write that does not complete (16
storage nodes of the written row wrong) and the reads that follow it. The
shortest low phase fails by reads that return wrong words while every stored
word stays right, which points to bitlines not restored in time. A high phase
of 0.6 ns at slow still wrote and read correctly. The phase runs save only
CLK and Q, so the internal margins of these cases were not examined. At 100 MHz with 40 to 60 % duty both phases
are at least 4 ns, which leaves 3.4 ns of margin on the high phase and 1.5 ns
on the low phase at slow.

The first pass of the RST_N pulse judged the state 0.8 ns after the release,
which gave a short pulse less time for CLAMP to settle than a long one, and
found 0.43 ns at slow. The rule now judges it 2.5 ns after the fall, and the
pulse searches were rerun alone (run pin_timing_pulse), which gave 0.21 ns.
The collection takes that run after pin_timing_power, so its figures replace
those of the first rule.

4 Figures for the model and the flow
====================================

The driver reads the results of both corners and writes
model/pin_timing.svh for the model and flow/pin_timing.tcl for the flow's
constraints. Each model figure is the worst over slow and fast, rounded up to
10 ps. The shortest RST_N pulse given to the model is one clock period, 10 ns
at 100 MHz, because the VDDP ramp after a reset while asleep needs it
(sequencer note, section 4). The pulse that the circuit itself needs is given
beside it. The flow file carries the clock gate's delay as the clock latency
at each corner, and the PD hold and RST_N removal at each corner as the
smallest input delays.

The files written from these runs hold the values below.

============== ===================== ==========
File           Name                  Value (ns)
============== ===================== ==========
pin_timing.svh SETUP_INPUT_NS        0.200
pin_timing.svh HOLD_INPUT_NS         0.590
pin_timing.svh SETUP_PD_NS           0.330
pin_timing.svh HOLD_PD_NS            0.140
pin_timing.svh RECOVERY_RST_NS       0.050
pin_timing.svh REMOVAL_RST_NS        0.010
pin_timing.svh PULSE_RST_NS          10.000
pin_timing.svh PULSE_RST_CIRCUIT_NS  0.220
pin_timing.svh CLK_HIGH_MIN_NS       0.600
pin_timing.svh CLK_LOW_MIN_NS        2.510
pin_timing.svh GATE_WINDOW_NS        0.410
pin_timing.tcl clock_latency_slow_ns 0.165
pin_timing.tcl pd_hold_slow_ns       0.140
pin_timing.tcl rst_removal_slow_ns   0.000
pin_timing.tcl clock_latency_fast_ns 0.072
pin_timing.tcl pd_hold_fast_ns       0.060
pin_timing.tcl rst_removal_fast_ns   0.010
pin_timing.tcl pd_setup_slow_ns      0.330
pin_timing.tcl rst_recovery_slow_ns  0.050
============== ===================== ==========

5 Use
=====

``make pin-timing`` runs the three benches at slow and fast, two ngspice runs
at a time, and then writes the two files and the table of every search into
build/pin_timing_table.rst. PIN_TIMING_COUNT sets the count of bisection steps
(7 by default) and PIN_TIMING_ONLY a pattern of search names to run. The
figures of this note came from the same benches run one part at a time into
the folders of section 3, with five steps for the CLK phases, and were
collected with ``python3 benches/pin_timing/pin_timing.py --collect`` on those
folders in that order. The whole target takes about 3.5 CPU hours.

6 CPU time
==========

The CPU seconds of the runs are listed below, as the driver counts them for
its ngspice children. The first coarse passes of the power control and the
input path were taken with three bisection steps and wrote the first version
of the two files. They are superseded by the runs of seven steps.

====================================== ========== ============= ============
Run                                    Corner     ngspice runs  CPU (s)
====================================== ========== ============= ============
pin_timing_power                       slow       162           2,564.4
pin_timing_power                       fast       162           2,602.9
pin_timing_pulse                       slow       19            344.6
pin_timing_pulse                       fast       19            342.2
pin_timing_inputs                      slow       18            1,265.4
pin_timing_inputs                      fast       18            1,267.0
pt_phases_c5                           slow       14            2,076.2
pt_phases_fast_c5                      fast       14            2,236.9
Final figures, in all                             426           12,699.6
pt_power_c3, first coarse pass         slow, fast about 75 each not recorded
pt_power2_c3, pulse and window, coarse slow       24            489.8
pt_power2_c3, pulse and window, coarse fast       24            599.3
pt_inputs_c3, coarse                   slow       10            740.0
pt_inputs_c3, coarse                   fast       10            828.9
====================================== ========== ============= ============

The first coarse pass of the power control stopped at the first pulse search,
whose failing end was narrower than its source's edges allowed, before it
wrote its record, so its CPU time was not counted. Its figures were read from
its log for the first files only. A first input run on the whole power
control with its output latches took 360 s for one deck and was stopped, and
the input decks now carry the power control alone. A first phase attempt was
stopped after two decks, because a .meas line in a batch deck with a control
section made ngspice run each transient twice. The plots of the datasheet
added a wake bench run at typ (run pt_wake_plot, 154.3 s, and 131 s for its
deck run again with the waveforms written) and the power breakdown
(run pt_pwr_power, 401.6 s, and the breakdown in build/pt_pwr, 592.0 s).

7 Not run
=========

The searches ran at slow and fast only, not at typ, sf, fs or the crossings,
and with no mismatch samples. A0 stands for the four address inputs and D0
for the 16 data inputs, since each input drives one kit flip-flop of the same
kind on the same clock line. The input path runs with the power control
alone, without the output latches and clamps that load CLAMP and SLEEP. The
power-control runs have no array, and the input path has its word lines and
the replica bitline unloaded, because neither reaches the flip-flops that are
searched. The CLK phases were searched one at a time with the other at 5 ns,
not both short together, and with five bisection steps.


7 Rerun on the data latches and the low-leakage power control
==============================================================

7.1 Runs
--------

The data registers became pass-gate latches open in the low phase before a
write, the periphery clock buffer a sg13g2_buf_2, and the clock gate, header
and sequencer gates were resized for power-down leakage (power breakdown note,
section 8, and sequencer note, section 6). benches/pin_timing/pin_paths.sp
follows the new top level, and every search was run again on the present
netlists with the runs below. The figures of sections 3 and 4 are those of
the design before these changes and are kept for comparison.

=============================== ========== ======== ========================================= ===== ========
Run folder                      Bench      Corner   Searches                                  Steps CPU (s)
=============================== ========== ======== ========================================= ===== ========
build/signoff/pin_timing        pin_power  fast     every power-control search                7     2,364.3
build/signoff/pin_timing        pin_power  slow     every one but the gate window             7     not kept
build/signoff/pin_timing        pin_inputs slow     A0, CE, WE and D0                         7     633.7
build/signoff/pin_timing        pin_inputs fast     A0, CE, WE and D0                         7     804.7
build/signoff/pin_timing        pin_phases fast     CLK phases and clock to Q                 7     2,608.2
build/signoff/pt13_window_slow  pin_power  slow     gate window and scan, 2 ns bracket        7     334.6
build/signoff/pt13_high_slow    pin_phases slow     CLK high phase and clock to Q             5     1,980.2
build/signoff/pt13_low_slow     pin_phases slow     CLK low phase and clock to Q              5     2,152.3
=============================== ========== ======== ========================================= ===== ========

The slow power-control part stopped at its gate window, whose passing end of
0.8 ns woke the sequencer on the next edge, so its CPU seconds were not
written. The window is now searched with a bracket of 2 ns. The first slow
phase run stopped on its first deck with 'timestep too small' on VDD under the
trapezoidal rule. The phase part now runs such a deck again, and every later
deck of the part, at gear with reltol 1e-4, and says so in its log. Both slow
phase searches took that path at their first deck (clk_high_0_gear and
clk_low_0_gear). The two phases at slow were run as separate parts with five
steps so that they ran side by side. The collection read the folders in the
order of the table, so the later runs fill in what the first one left out.

7.2 Results
-----------

The figures at slow and fast are listed below, as the collection printed them.

=========================== ========= =========
Figure                      slow (ns) fast (ns)
=========================== ========= =========
A, CE, WE setup             0.703     0.173
A, CE, WE hold              0.177     0.074
D setup                     -0.001    -0.100
D hold                      0.345     0.144
PD setup, awake             0.205     0.062
PD hold, awake              0.087     0.041
RST_N recovery              0.064     0.016
RST_N removal               -0.014    0.009
RST_N low pulse, circuit    0.212     0.089
PD fall asleep, gate window 0.959     0.429
CLK high phase, shortest    0.650     0.238
CLK low phase, shortest     3.200     1.325
CLK to Q, nominal phases    2.238     0.915
CLK to GCLK, clock gate     0.160     0.074
=========================== ========= =========

Every search is listed below with the trial that gave its figure.

======================= ================== ========= ========= =====================================================
Search                  Figure             slow (ns) fast (ns) Passing trial, slow / fast
======================= ================== ========= ========= =====================================================
a0_hold_fall            input_hold         0.113     0.048     inputs_8 / inputs_8
a0_hold_rise            input_hold         0.177     0.074     inputs_4 / inputs_8
a0_setup_fall           input_setup        -0.053    -0.024    inputs_7 / inputs_8
a0_setup_rise           input_setup        -0.023    -0.011    inputs_6 / inputs_7
ce_hold_fall            input_hold         -0.012    -0.001    inputs_8 / inputs_8
ce_hold_rise            input_hold         0.097     0.039     inputs_8 / inputs_6
ce_setup_fall           input_setup        0.046     0.011     inputs_7 / inputs_2
ce_setup_rise           input_setup        0.102     0.037     inputs_7 / inputs_7
clk_high                clk_high           0.650     0.238     clk_high_6 / clk_high_8
clk_low                 clk_low            3.200     1.325     clk_low_4 / clk_low_7
clock_to_q              clock_to_q         2.238     0.915     clk_low_0_gear / clk_low_0
d0_hold_fall            data_hold          0.345     0.144     data_7 / data_8
d0_hold_rise            data_hold          0.256     0.113     data_7 / data_7
d0_setup_fall           data_setup         -0.015    -0.100    data_8 / data_8
d0_setup_rise           data_setup         -0.001    -0.111    data_7 / data_7
gate_delay              clock_latency      0.160     0.074     gate_delay / gate_delay
gate_scan               gate_scan_failures 0.000     0.000      /
gate_window             gate_window        0.959     0.429     gate_window_7 / gate_window_8
pd_fall_active_hold     pd_hold            -0.094    -0.025    pd_fall_active_hold_5 / pd_fall_active_hold_7
pd_fall_active_setup    pd_setup           0.133     0.038     pd_fall_active_setup_8 / pd_fall_active_setup_8
pd_fall_drain_hold      pd_hold            -0.032    0.001     pd_fall_drain_hold_8 / pd_fall_drain_hold_2
pd_fall_drain_setup     pd_setup           0.193     0.062     pd_fall_drain_setup_4 / pd_fall_drain_setup_8
pd_fall_wake_hold       pd_hold            -0.055    -0.011    pd_fall_wake_hold_8 / pd_fall_wake_hold_8
pd_fall_wake_setup      pd_setup           0.205     0.061     pd_fall_wake_setup_8 / pd_fall_wake_setup_8
pd_rise_active_hold     pd_hold            -0.002    0.015     pd_rise_active_hold_8 / pd_rise_active_hold_8
pd_rise_active_setup    pd_setup           0.039     -0.003    pd_rise_active_setup_6 / pd_rise_active_setup_2
pd_rise_wake_hold       pd_hold            0.087     0.041     pd_rise_wake_hold_7 / pd_rise_wake_hold_8
pd_rise_wake_setup      pd_setup           0.152     0.059     pd_rise_wake_setup_8 / pd_rise_wake_setup_8
rst_pulse_high          rst_pulse          0.212     0.089     rst_pulse_high_8 / rst_pulse_high_8
rst_pulse_low           rst_pulse          0.179     0.078     rst_pulse_low_7 / rst_pulse_low_7
rst_release_pd_recovery rst_recovery       0.038     0.004     rst_release_pd_recovery_8 / rst_release_pd_recovery_8
rst_release_pd_removal  rst_removal        -0.014    0.009     rst_release_pd_removal_8 / rst_release_pd_removal_2
rst_release_recovery    rst_recovery       0.064     0.016     rst_release_recovery_8 / rst_release_recovery_7
rst_release_removal     rst_removal        -0.014    0.009     rst_release_removal_8 / rst_release_removal_2
we_hold_fall            input_hold         0.097     0.042     inputs_8 / inputs_6
we_hold_rise            input_hold         0.169     0.068     inputs_7 / inputs_7
we_setup_fall           input_setup        -0.042    -0.030    inputs_6 / inputs_8
we_setup_rise           input_setup        0.703     0.173     inputs_8 / inputs_8
======================= ================== ========= ========= =====================================================

The data latches are judged by the level that they hold from 0.2 ns after the
closing edge, since their outputs move in the open low phase before it. The
WE setup for a write, 0.70 ns at slow, is now the largest input figure,
because WE opens the data latches through an inverter and the enable NOR, and
the latch must pass the new word before CLKP closes it. D itself may change
up to the edge at slow, and its hold is shorter than through the data clock
gate, 0.35 ns at slow. The shortest CLK low phase grew to 3.20 ns at slow,
since the latches open only after WEN and its delayed copy have fallen. With
40 to 60 % duty at 100 MHz each phase is at least 4 ns, which leaves 0.8 ns on
the low phase at slow. The gate window grew to 0.96 ns at slow with the
clock gate's longer off devices. A PD fall inside it wakes the sequencer on
that edge or the next, which the architecture allows, and the scan found no
short GCLK pulse and no failure at either corner. Clock to Q at nominal phases
is 2.24 ns at slow and 0.92 ns at fast.

7.3 Files
---------

The files written from these runs hold the values below. They are the inputs
of the model's timing checks and of the flow's constraints in the CI run that
follows them.

============== ===================== ==========
File           Name                  Value (ns)
============== ===================== ==========
pin_timing.svh SETUP_INPUT_NS        0.760
pin_timing.svh HOLD_INPUT_NS         0.400
pin_timing.svh SETUP_PD_NS           0.260
pin_timing.svh HOLD_PD_NS            0.140
pin_timing.svh RECOVERY_RST_NS       0.120
pin_timing.svh REMOVAL_RST_NS        0.060
pin_timing.svh PULSE_RST_NS          10.000
pin_timing.svh PULSE_RST_CIRCUIT_NS  0.270
pin_timing.svh CLK_HIGH_MIN_NS       0.700
pin_timing.svh CLK_LOW_MIN_NS        3.250
pin_timing.svh GATE_WINDOW_NS        1.010
pin_timing.tcl clock_latency_slow_ns 0.160
pin_timing.tcl pd_hold_slow_ns       0.140
pin_timing.tcl rst_removal_slow_ns   0.040
pin_timing.tcl clock_latency_fast_ns 0.075
pin_timing.tcl pd_hold_fast_ns       0.100
pin_timing.tcl rst_removal_fast_ns   0.060
pin_timing.tcl pd_setup_slow_ns      0.260
pin_timing.tcl rst_recovery_slow_ns  0.120
============== ===================== ==========


8 Rerun on the six-device write driver and the 16-device output latch
=====================================================================

The write driver became two NMOS stacks and the output latch a cross-coupled
pair with NMOS stacks (simulation time, section 9). The input path of
benches/pin_timing/pin_paths.sp holds neither block, so the input searches
were not run again. The power-control and phase searches were run on the new
netlists, with the runs below (``PIN_TIMING_ONLY`` selected the phase, and
``PIN_TIMING_COUNT=5`` gave five steps to each phase). The phase decks hold
the extracted array and the schematic periphery, and the power-control decks
are schematic.

=============================== ========== ======== ========================= ===== ============
Run folder                      Bench      Corner   Searches                  Steps CPU (s)
=============================== ========== ======== ========================= ===== ============
build/signoff/pt7_power         pin_power  slow     every power-control one   7     1,375.2
build/signoff/pt7_power         pin_power  fast     every power-control one   7     1,450.5
build/signoff/pt7_high          pin_phases slow     CLK high and clock to Q   5     656.9
build/signoff/pt7_high          pin_phases fast     CLK high and clock to Q   5     765.2
build/signoff/pt7_low           pin_phases slow     CLK low and clock to Q    5     710.1
build/signoff/pt7_low           pin_phases fast     CLK low and clock to Q    5     749.5
=============================== ========== ======== ========================= ===== ============

Every power-control figure at slow is the same as in section 7 to the
tenth of a picosecond, and the gate window at fast moved from 0.429 to
0.435 ns. The changed figures are listed below.

=========================== ================ ================
Figure                      slow (ns)        fast (ns)
=========================== ================ ================
CLK high phase, shortest    0.650 (0.650)    0.350 (0.238)
CLK low phase, shortest     3.350 (3.200)    1.400 (1.325)
CLK to Q, nominal phases    2.196 (2.238)    0.891 (0.915)
PD setup, awake             0.205 (0.205)    0.063 (0.062)
=========================== ================ ================

The figures of section 7 are in parentheses. The fast phases of section 7
had seven steps, so those pairs differ partly by the coarser step. At slow
both low-phase searches had five steps, and the shortest low phase grew by
one step of 0.15 ns. A likely cause, which no run isolated, is the data
latch output, now loaded by 2.45 um of write driver gate in place of 1.35 um,
settling later in the low phase. CLK to Q is 2 to 3 % shorter with the new output
latch. The collection read build/signoff/pin_timing, pt13_window_slow,
pt13_high_slow, pt13_low_slow, pt7_power, pt7_high and pt7_low in that order,
so the new runs override the old ones, and it changed one constant of
model/pin_timing.svh, CLK_LOW_MIN_NS from 3.25 to 3.40 ns. With 40 to 60 %
duty at 100 MHz each phase is at least 4 ns, which leaves 0.6 ns on the low
phase at slow. flow/pin_timing.tcl kept its values.


9 Rerun on the macro's loads and the clocked-inverter data latch
================================================================

9.1 Runs
--------

The input registers of the top level became one subcircuit,
input_registers in spice/input_registers.sp, which the top level and the
input path both instance (section 1.1). The input path now carries the 16
columns as the load of the data latches, where it had 6 fF of wire alone, and
the columns' load on WEN, PRE_N and SAE. The data latch then took a clocked
inverter at D in place of its pass gate, so that the D pins reach only gates
while VDDP is off. Every search was run again on the present netlists with
the runs below, the power control and the input path on the schematic
periphery, the CLK phases on the whole macro with the extracted array.

=========================== ========== ======== ============================== ===== ========
Run folder                  Bench      Corner   Searches                       Steps CPU (s)
=========================== ========== ======== ============================== ===== ========
build/signoff/pv_power      pin_power  slow     every power-control search     7     1,293.7
build/signoff/pv_power      pin_power  fast     every power-control search     7     1,378.9
build/signoff/pv_inputs     pin_inputs slow     A0, CE, WE and D0, pass gate   7     993.2
build/signoff/pv_inputs     pin_inputs fast     A0, CE, WE and D0, pass gate   7     1,176.3
build/signoff/pv_inputs2    pin_inputs slow     A0, CE, WE and D0              7     1,249.1
build/signoff/pv_inputs2    pin_inputs fast     A0, CE, WE and D0              7     1,194.2
build/signoff/pv_phases     pin_phases slow     CLK high and low, clock to Q   5     2,302.0
build/signoff/pv_phases     pin_phases fast     CLK high and low, clock to Q   5     2,187.4
=========================== ========== ======== ============================== ===== ========

The run pv_inputs holds the real loads with the former pass-gate latch and
isolates the effect of the load. Every power-control figure is the same as in
section 8 to the tenth of a picosecond, since the power control did not
change.

9.2 Results
-----------

The input figures are listed below, as measured without guard band, with
the 6 fF load of section 7.2, with the real load and the pass-gate latch
(pv_inputs), and with the real load and the clocked-inverter latch
(pv_inputs2).

=================== ====== ========= ========== ====== ========= ==========
Figure              slow   slow      slow       fast   fast      fast
                    6 fF   pv_inputs pv_inputs2 6 fF   pv_inputs pv_inputs2
=================== ====== ========= ========== ====== ========= ==========
A, CE, WE setup     0.703  0.741     0.613      0.173  0.173     0.175
A, CE, WE hold      0.177  0.177     0.177      0.074  0.074     0.074
D setup             -0.001 0.058     0.102      -0.100 -0.089    -0.048
D hold              0.345  0.345     0.255      0.144  0.144     0.101
=================== ====== ========= ========== ====== ========= ==========

All figures are in ns. The real load made the pass-gate latch 59 ps slower
to take D at slow (D setup from -0.001 to 0.058 ns) and the write's WE setup
38 ps longer, which the guard band of 50 ps no longer covered. A, CE and WE
alone did not move, because their flip-flops already drove the timing
control and the row decoder. The clocked-inverter latch takes 44 ps more
setup of D at slow than the pass gate into the same load, and its WE setup
for a write is 128 ps shorter, likely because it has one stage fewer from
its enable to Q, which no run isolated. Its hold of D is 90 ps shorter at
slow.
Every search of pv_inputs2 is listed below with the trial that gave its
figure.

============= =========== ========= ========= ==========================
Search        Figure      slow (ns) fast (ns) Passing trial, slow / fast
============= =========== ========= ========= ==========================
a0_hold_fall  input_hold  0.113     0.048     inputs_8 / inputs_8
a0_hold_rise  input_hold  0.177     0.074     inputs_4 / inputs_8
a0_setup_fall input_setup -0.052    -0.024    inputs_7 / inputs_8
a0_setup_rise input_setup -0.023    -0.011    inputs_6 / inputs_7
ce_hold_fall  input_hold  -0.012    -0.001    inputs_8 / inputs_8
ce_hold_rise  input_hold  0.085     0.039     inputs_5 / inputs_6
ce_setup_fall input_setup 0.046     0.011     inputs_7 / inputs_2
ce_setup_rise input_setup 0.102     0.037     inputs_7 / inputs_7
d0_hold_fall  data_hold   0.148     0.062     data_7 / data_7
d0_hold_rise  data_hold   0.255     0.101     data_7 / data_8
d0_setup_fall data_setup  0.102     -0.075    data_7 / data_8
d0_setup_rise data_setup  0.068     -0.048    data_8 / data_8
we_hold_fall  input_hold  0.097     0.042     inputs_8 / inputs_6
we_hold_rise  input_hold  0.165     0.068     inputs_7 / inputs_7
we_setup_fall input_setup -0.042    -0.030    inputs_6 / inputs_8
we_setup_rise input_setup 0.613     0.175     inputs_4 / inputs_8
============= =========== ========= ========= ==========================

The CLK phases and clock to Q on the whole macro with the new latch are
those of section 8: shortest high phase 0.650 and 0.350 ns, shortest low
phase 3.350 and 1.400 ns, and clock to Q 2.196 and 0.892 ns at slow and fast.
The searches ran from copies of the tree in build/ (tree_power, tree_inputs1,
tree_inputs2 and tree_phases), so that no deck read a file changed during
the run.

9.3 Files
---------

The collection read pv_power, pv_inputs2 and pv_phases
(``python3 benches/pin_timing/pin_timing.py --collect build/signoff/pv_power
build/signoff/pv_inputs2 build/signoff/pv_phases``). PD setup now carries a
guard band of 60 ps, since with 50 ps the flow read -0.007 ns of setup slack
at slow from PD to the SLEEP flip-flop (sequencer note, section 7). The files
hold the values below, with the values that they held before this rerun in
parentheses where they changed.

============== ===================== ===============
File           Name                  Value (ns)
============== ===================== ===============
pin_timing.svh SETUP_INPUT_NS        0.670 (0.760)
pin_timing.svh HOLD_INPUT_NS         0.310 (0.400)
pin_timing.svh SETUP_PD_NS           0.270 (0.260)
pin_timing.svh HOLD_PD_NS            0.140
pin_timing.svh RECOVERY_RST_NS       0.120
pin_timing.svh REMOVAL_RST_NS        0.060
pin_timing.svh PULSE_RST_NS          10.000
pin_timing.svh PULSE_RST_CIRCUIT_NS  0.270
pin_timing.svh CLK_HIGH_MIN_NS       0.700
pin_timing.svh CLK_LOW_MIN_NS        3.400
pin_timing.svh GATE_WINDOW_NS        1.010
pin_timing.tcl clock_latency_slow_ns 0.160
pin_timing.tcl pd_setup_slow_ns      0.270 (0.260)
pin_timing.tcl pd_hold_slow_ns       0.140
pin_timing.tcl rst_recovery_slow_ns  0.120
pin_timing.tcl rst_removal_slow_ns   0.040
pin_timing.tcl clock_latency_fast_ns 0.075
pin_timing.tcl pd_setup_fast_ns      0.130 (new)
pin_timing.tcl pd_hold_fast_ns       0.100
pin_timing.tcl rst_recovery_fast_ns  0.070 (new)
pin_timing.tcl rst_removal_fast_ns   0.060
============== ===================== ===============

The input setup and hold of the model both fall by 90 ps, because the
clocked-inverter latch shortens the write's WE setup and the hold of D. The
flow now uses the setup and recovery at both corners (sequencer note,
section 7).
