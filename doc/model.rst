=================
Real-number model
=================

1 Design
========

model/sram16x16.sv is a SystemVerilog model of the macro for the processor's
own simulations and for the sequencer's testbench. It has the macro's ports,
holds the 16 words as bits and instances the sequencer of rtl/sequencer.sv
unchanged, by its module name, so that the synthesised netlist of the
sequencer can be compiled in its place. The clock gate, the header ramp and
the read path are real-valued equations. Their parameters come from block
simulations of the transistors at each corner, never from the whole-macro
read that the model is compared with.

The read path is the sum of four terms, as listed below. All times are in ns,
capacitances in fF, currents in uA and voltages in V, so that a capacitance
times a voltage over a current is a time in ns.

=================== ============================================================
Term                Equation
=================== ============================================================
Replica bitline     t_rbl = t_rwl/2 + C_rbl (V_pre - V_trip) / I_rep
Split at SAE        V_split = I_cell (t_rbl + t_sae) / C_bl
SAE to Q            t_q = t_q0 + tau_sa ln(V_pre / V_split)
Read access         t_acc = t_wl + t_rbl + t_sae + t_q
=================== ============================================================

t_q takes V_split at most at V_pre. The header turns VDDP on as one
exponential that reaches 95 % of VDD after t_vddp from the fall of SLEEP.

2 Ports and use
===============

The model has the ports of the macro. VDD and VDDA are real-valued inputs in
volts.

======== ===== ================================================================
Port     Dir   Description
======== ===== ================================================================
CLK      in    Clock, rising edge samples every input
CE       in    Access enable
WE       in    High for a write, low for a read
A[3:0]   in    Row address
D[15:0]  in    Write data
Q[15:0]  out   Read data, held until the next read, low from CLAMP until the
               first read after a wake-up
PD       in    Power-down request
RST_N    in    Asynchronous reset of the sequencer, active low
READY    out   High when accesses are accepted
VDD      real  Always-on supply, volts
VDDA     real  Array supply, volts
======== ===== ================================================================

The model includes two files, listed below. The corner's parameter file is
chosen at compile time by the macro SRAM16X16_PARAMS, and the pin timing is
found on the include path.

===================== ==========================================================
File                  Content
===================== ==========================================================
model/params/C.svh    Parameters of corner C (typ, slow, fast, sf, fs), written
                      by the model bench through ``make model-params``
model/pin_timing.svh  Setup, hold, recovery, removal, pulse and clock-gate
                      windows of the datasheet, written by the pin-timing bench
===================== ==========================================================

A compilation in Icarus Verilog 13 takes the form below. The kit's cell
models need a run-time copy without their ``ifnone`` paths, which
benches/model/kit_verilog.py writes (``python3 benches/model/kit_verilog.py
build/kit_verilog``), because the sequencer instances the kit latch
sg13g2_dllrq_1.

.. code-block:: sh

   iverilog -g2012 -I model -DSRAM16X16_PARAMS='"params/slow.svh"' \
     build/kit_verilog/sg13g2_udp.v build/kit_verilog/sg13g2_stdcell.v \
     rtl/sequencer.sv model/sram16x16.sv my_testbench.sv

Without the macro the typical parameters are used. The parameter SEED
(default 1) seeds the clock gate's choice described in section 4. A testbench
may read the stored words through the hierarchical reference
``INSTANCE.words[ROW]`` (16 bits, row 0 to 15) for its scoreboard. The
sequencer is the instance ``power_sequencer``.

3 Normal operation
==================

An access starts on a rising edge of CLK when CE is high, READY is high and
CLAMP is low, as the CE flip-flop of the macro takes CE with READY and is
held in reset by CLAMP. READY and CLAMP are taken at the edge and applied at
the end of the hold window, after the window rules of section 4, so an access
that they refuse never reaches the array or Q, whatever CE, WE, A and D do
inside their windows. A write stores D in word A at the end of the hold
window. A read puts word A on Q at t_acc after the edge, and Q holds through
writes and idle cycles until the next read. CLAMP resets Q to zero, so Q is
low through power-down and after the wake-up until the first read.

PD reaches the sequencer through the clock gate. The gate's enable is a latch
that is open while CLK is low and follows the inverse of SLEEP and PD, so the
sequencer sees no clock edge while asleep. The sequencer samples PD at the end
of the PD hold window. It sees a release of RST_N by the same delay, so an edge
acts on a release only if the release comes before it, and a release after
the removal time waits for the next edge. The assertion of RST_N reaches the
sequencer at once. When SLEEP falls, the header ramp starts; an access
accepted before VDDP is within 5 % of VDD is treated as in section 4.

4 Unknown values
================

The model gives x where the transistors give no defined result. The rules
are listed below.

======================================= ========================================
Case                                    Result
======================================= ========================================
A, D, CE or WE changes inside the       The value taken at that edge is x, and
setup and hold window of an edge        the access acts on every row that the
                                        address may select, merging old and new
                                        bits
PD changes inside its setup and hold    The sequencer takes x at that edge
window while awake
PD falls inside GATE_WINDOW_NS before   The gate opens on that edge or on the
an edge while asleep                    next, chosen by a seeded draw, as the
                                        transistors may do either
RST_N at x, released inside recovery    The sequencer state is x until RST_N is
or removal, or a pulse shorter than     asserted again
its minimum
Access refused by READY or CLAMP at     No row and no Q bit changes, whatever
the edge                                CE, WE, A and D do inside their windows
CLK high or low phase shorter than its  That cycle's word and Q are x
minimum
V_split below 48 mV, the sense offset   Every read returns x
at 3 sigma (16 mV sigma)
VDDA below 0.8 V, the retention level   Every word is x
of the stretch row
Access before VDDP is within 5 %        The selected row and, for a read, Q
                                        are x
VDD outside 1.08 to 1.32 V              Q and READY are x
======================================= ========================================

The RTL would take the else branch of its reset on an x, and the kit cells
of the synthesised netlist keep a state of their own, so the model forces the
three state bits to x and releases them only when RST_N falls to 0. Both
views of the sequencer then give the same x. Negative setup or hold figures
are taken as zero.

4.1 Directed cases
------------------

Every rule above is exercised by one or more directed cases in
benches/model/cases_tb.sv, run by benches/model/model_cases.py (bench
``model_cases`` in signoff/sram16x16.toml, row model_cases, at most 0 failed
cases). Each case is its own Icarus run from a reset and a written array
(rows 0 to 15 hold distinct words), at 100 MHz with the typical parameters,
and each runs once with the RTL and once with the synthesised sequencer. The
windows are taken from model/pin_timing.svh, so "inside" is half a window and
"outside" 50 ps beyond it. Two cases need a rule that the typical parameters
never reach, so they run on a copy of the typical file with one parameter
changed: I_CELL_UA at 1 uA (split_low) and T_VDDP_NS at 40 ns (vddp_slow).
A run that prints no verdict, or a verdict whose count does not match its
failure lines, stops the bench.

The cases are listed below with the result of the model before this change
(run mc_old, the same bench with ``--model`` on the previous model) and after
it (run mc_new).

=================== ======================================================= ============== ======
Case                Stimulus and expected result                            Before         After
=================== ======================================================= ============== ======
setup_address       A changes inside setup of a write, both rows that A     pass           pass
                    may select are x where D differs, no wrong known bit
hold_data           D changes inside hold of a write, the row is x where    pass           pass
                    the two words differ
setup_enable_read   CE rises inside setup of a read, Q is x where the       pass           pass
                    two words differ, the array is kept
hold_write_enable   WE rises inside hold of a read, the row is x where D    pass           pass
                    differs
outside_windows     A and D change 50 ps outside setup and hold, the write  pass           pass
                    and the read after it are clean
pd_setup, pd_hold   PD rises inside its setup or hold while ACTIVE, READY   pass           pass
                    is x
pd_outside          PD rises and falls 50 ps outside its windows, DRAIN,    pass           pass
                    WAKE and ACTIVE follow cleanly
gate_window         PD falls asleep at half the gate window, six times;     pass           pass
                    each wake on that edge or the next, array kept
recovery, removal   RST_N released inside recovery or removal, state x      synthesised    pass
                                                                            fails
removal_outside     RST_N released 20 ps after the removal time, that edge  both fail      pass
                    does not act and the next one acts as edge m+1
recovery_outside    RST_N released 50 ps before the recovery time, the      pass           pass
                    edge acts as edge m+1
reset_pulse_short   RST_N low for half its shortest pulse, state x          synthesised    pass
                                                                            fails
reset_unknown       RST_N at x, state x until a clean reset, which clears   pass           pass
                    it, and a read after it is right
reset_in_read       RST_N falls 0.3 ns after the edge of a read, Q is 0     pass           pass
                    and stays 0, the array is kept
short_high_write    High phase between the hold window and the shortest     pass           pass
                    high phase on a write, the row is x
short_high_read     High phase inside the hold window on a read, Q is x     pass           pass
short_high_twice    Two short high phases in a row, both rows are x         pass           pass
short_low_read      Low phase at half the shortest before a read, Q is x    pass           pass
asleep_hold         Asleep, CE raised and A changed 0.1 ns after an edge,   both fail      pass
                    nothing changes
asleep_setup        Asleep, CE, WE and A inside setup, D inside hold,       pass           pass
                    nothing changes
drain_hold          In DRAIN (READY low), CE raised inside hold of a        both fail      pass
                    write, the array is kept
wake_hold           In WAKE (CLAMP high), CE and A changed inside hold,     both fail      pass
                    the array is kept
vdd_low             VDD at 1.0 V, Q and READY are x                         pass           pass
vdda_low            VDDA at 0.7 V for 1 ns, every word is x                 pass           pass
split_low           Split below the sense offset, a read gives x            pass           pass
vddp_slow           First access of a wake before VDDP is within 5 %, the   pass           pass
                    row is x
=================== ======================================================= ============== ======

Before the change 11 of the 56 runs failed. Four cases failed in both views.
With CE raised inside the hold window while READY was low or CLAMP high, the
refusal acted at the edge and the hold rule then made CE x, so the access
wrote x into every row that the address could select (every row once A was x
as well). A release of RST_N 20 ps after the removal time let the sequencer
step on that edge, because its clock was delayed by the PD hold time and
RST_N was not. Three cases failed with the synthesised sequencer alone, since
the forced x was released after 1 ps and the kit cells went on from their own
state. In the gate-window case the seeded draw woke the sequencer on the
first edge once and on the second edge five times, in both views. The bench
took 1.3 CPU s in Icarus (run mc_new).

5 Parameters and their block runs
=================================

The model bench (benches/model/model_bench.py, bench ``model`` in
signoff/sram16x16.toml) makes the runs below at its corner, each with its real
neighbours as loads, on the extracted array and the schematic leaves that
signoff supplies. Every run starts from its own operating-point guesses in
benches/model/nodeset, written at typ by ``make model-nodesets``.

========== =========================================================== ===========================
Parameter  Run                                                         Neighbours kept
========== =========================================================== ===========================
t_wl       CLK through the bench's kit buffer to word line 15 at 50 %, Clock buffer, every input
           after a short first cycle that leaves the address at row 0  flip-flop, timing control,
                                                                       row decoder, extracted
                                                                       array, column periphery,
                                                                       header, wire loads
t_rwl      The same run, RWL 10 to 90 % rise over 0.8                  As above
V_trip     DC sweep of RBL into replica_detect, DONE at VDD/2          done_n gate input
I_rep      DC sweep of RBL with RWL at VDD, harmonic mean of the       Extracted array
           current between V_trip and V_pre
C_rbl      Charge into RBL on a ramp from V_pre to V_trip, CLK_D high, Extracted array, timing
           no access                                                   control with its wires
I_cell     Current of the weakest cell of row 15, every bitline held   Extracted array
           at V_pre, WL15 at VDD
C_bl       Charge into the discharging bitline of each column on a     Extracted array, 16 columns
           ramp of 0.4 V_pre, the other floating, over the split that  of periphery with wires and
           it leaves; the largest column                               Q loads
t_sae      RBL ramped at I_rep / C_rbl, trip to SAE at 50 %            Timing control, extracted
                                                                       array, 16 columns, header
t_q0,      The same run, with each discharging bitline pulled by a     As above, Q loads of a kit
tau_sa     current of 0.6 I_cell (columns 0 to 7) or 1.4 I_cell (8 to  inverter and 10 fF
           15) from the model's word-line time; slowest SAE to Q at
           50 % of each group, against its split from the split
           equation
t_vddp     SLEEP fall to VDDP at 95 % of VDD, from VDDP and the        Every block on VDDP, CLAMP
           bitlines at 0 V                                             high
========== =========================================================== ===========================

V_pre is the corner's VDD. The sense run discharges the bitlines by a current
rather than holding a split, because the sense amplifier's inputs follow the
bitlines through two PMOS in series: in the whole-macro read at typ the split
at SAE was 262 mV on the bitlines but 123 mV across the sense amplifier, and
VDDP had sagged to 1.155 V (run mdl_typ, a hand copy of the read deck with
more nodes saved). A first sense run with a static split and an ideal VDDP
gave t_q 0.10 ns short and the model 6.1 % fast at typ.

6 Figures
=========

The bench prints every parameter, the model's access (model_access_ns), the
transistors' access (transistor_access_ns), the error (access_error_pct, the
magnitude as a share of the transistor figure) and params_stale_pct, the
largest difference between the fresh parameters and model/params/CORNER.svh.
The model always runs on the fresh parameters. The transistor figure is one
read of row 15 after the opposite word on the whole macro with the extracted
array, three periods long, from CLK at 50 % to the slowest Q bit at 50 %.

The tables of this section are written by benches/model/model_table.py from
the command logs of the runs of ``make model-params`` on the extracted array
of the shielded bitline pairs with schematic leaves, the input registers as
one subcircuit, the data latch with a clocked-inverter input, the shorter
word-line end, the foot precharge, the narrower Q and latch clamps and the
stacked enable of the clock gate (runs mdl_typ to mdl_fs, ``python3
benches/model/model_table.py build/signoff/mdl_typ build/signoff/mdl_slow
build/signoff/mdl_fast build/signoff/mdl_sf build/signoff/mdl_fs``). These
runs wrote the committed parameter files. The model ran in Icarus on the
parameters of the same run. The CPU seconds are those of every ngspice
process of the run, on a machine shared with other runs.

====== ========== ================ ========= ========= ======= ========
Corner Model (ns) Transistors (ns) Error (%) Stale (%) CPU (s) Run
====== ========== ================ ========= ========= ======= ========
typ    1.392      1.386            0.42      0.00      108     mdl_typ
slow   2.237      2.242            0.24      0.00      114     mdl_slow
fast   0.920      0.910            1.11      0.00      120     mdl_fast
sf     1.714      1.719            0.27      0.00      114     mdl_sf
fs     1.824      1.806            1.00      0.00      111     mdl_fs
====== ========== ================ ========= ========= ======= ========

The model reads 0.2 to 0.3 % early at slow and sf, and 0.4 to 1.1 % late at
typ, fast and fs, against the limit of 10 % and the goal of 5 %. The
whole-macro read takes 43 to 54 CPU s of each run, with the operating-point
guesses of the model bench as committed.

These runs found the committed files unchanged (0.00 % at every corner).
Those files were written by the runs of ``make model-params`` that these
replaced, made before the whole-macro read moved to trapezoidal 3e-4
(section 7). Against the files of commit 3a8b6e7 those runs read 2.29, 8.06,
0.94, 4.50 and 4.18 % at typ, slow, fast, sf and fs, because the narrower Q
clamp and latch clamp (failure note on the leakage with CLK held) moved t_q0
by 0.5 to 1.3 % and tau_sa by up to 8.1 % (at slow).

.. image:: model_access.png

The plot is drawn by tools/model_plot.py from the same runs. The parameters
of each corner are listed below.

========= ====== ====== ====== ====== ======
Parameter typ    slow   fast   sf     fs
========= ====== ====== ====== ====== ======
t_wl      0.792  1.251  0.533  0.964  1.039
t_rwl     0.085  0.140  0.054  0.089  0.126
C_rbl     10.32  10.25  10.45  10.24  10.28
V_pre     1.20   1.08   1.32   1.08   1.08
V_trip    0.659  0.588  0.732  0.617  0.564
I_rep     156.7  87.1   252.8  107.6  129.0
I_cell    58.4   31.7   95.3   38.0   46.5
C_bl      27.1   26.1   27.9   26.9   26.4
t_sae     0.163  0.255  0.108  0.193  0.211
t_q0      0.346  0.586  0.217  0.445  0.463
tau_sa    0.0162 0.0197 0.0113 0.0227 0.0115
t_vddp    6.75   10.46  4.47   7.09   8.95
t_rbl     0.078  0.128  0.051  0.088  0.104
V_split   0.521  0.464  0.546  0.397  0.556
t_q       0.360  0.603  0.227  0.468  0.470
========= ====== ====== ====== ====== ======

The last three rows are computed by the model.

7 Integration settings
======================

The settings were chosen by one check at typ against gear at reltol 1e-4,
which the bench takes with ``--gear`` (run folder build/signoff/mdl_gear_typ,
with the whole-macro read as a hand copy of its deck in
build/signoff/mdl_typ2). The front, sense and header runs use trapezoidal
integration at reltol 5e-4 with KLU, and the whole-macro read trapezoidal at
3e-4 (below); the DC sweeps, the charge runs and the cell run keep gear at
reltol 1e-4. Both figures are longer under
the cheaper setting, by 1.1 % each, inside the 5 % that pessimistic settings
may err.

=========================== ==================== ==================
Figure                      Gear, reltol 1e-4    Trapezoidal, 5e-4
=========================== ==================== ==================
Model access                1.246 ns             1.260 ns
Transistor access           1.262 ns (113 CPU s) 1.276 ns (56 CPU s)
Error                       1.2 %                1.3 %
=========================== ==================== ==================

Of the parameters only t_rwl moved by more than 3 % (0.066 against 0.075 ns),
since the front run's largest step of 0.1 ns coarsens the RWL edge; it enters
t_rbl at half its value. This check ran on the netlists before the parameter
files of commit 21425b3 (model access 1.260 ns at typ, against 1.367 ns in
run mv_all) and has not been repeated since.

With the narrower Q and latch clamps, the whole-macro read of the planted
fault sae_driver_length stopped at 26.9 ns on node vdd at trapezoidal 5e-4,
so the fault row gave no value. That read now runs at trapezoidal 3e-4. The
figures below come from hand copies of the whole-macro deck at typ, which
differ only in their ``.option`` line and were not kept.

=========================== ==================== =================== ===================
Deck at typ                 Gear, reltol 1e-4    Trapezoidal, 5e-4   Trapezoidal, 3e-4
=========================== ==================== =================== ===================
Whole-macro read            1.3835 ns (74 CPU s) 1.4023 ns (+1.36 %) 1.3861 ns (+0.19 %)
The same with the fault     2.1236 ns (87 CPU s) stopped at 26.9 ns  2.1377 ns (+0.67 %)
=========================== ==================== =================== ===================

8 What the model does not carry
===============================

The model gives one access time to every bit and every row, and it does not
scale its times with VDD, VDDA or temperature inside a corner; a supply away
from the corner's value changes only the x rules. It has no write timing
beyond the clock edge and the hold window, no power or leakage, and no
mismatch: V_split is the nominal split, and only its comparison with the
offset at 3 sigma reflects the spread. The term t_rwl/2 of t_rbl comes from a
linear ramp of the replica word line. In the whole-macro read at typ the
replica tripped 42 ps after RWL at 50 %, against 59 ps in the model, and
trip to SAE took 158 ps against 137 ps in the sense run, so the two errors
partly cancel. The main bitline had moved 27 mV at the trip in that read.

The directed cases of section 4.1 cover every rule of section 4 with both
views of the sequencer. No case asserts RST_N inside a write. The model
completes such a write at the end of the hold window, while in the macro
CLAMP resets the CE and WE flip-flops and ends the word line early, so the
row may hold a mix of old and new bits.

9 Planted fault
===============

The project row model_access_typ holds the model's access at typical to
1.5 ns. That figure is the goal that the read budget (architecture, section
5.1) sets for the worst corner, and the slow corner misses it: the whole
macro reads in 2.20 ns at slow on transistors in the access bench and in
2.22 ns in this bench's read (section 6), inside the budget's total of
2.30 ns and the specification's 4 ns. The goal is
therefore judged at typical only, where the design meets it, so that a
slower block still shows up as a miss. Its planted fault, tests/faults/sae_driver_length.patch, types the
channel of the SAE driver's pull-up in control_logic as 1.3 um instead of
0.13 um. SAE then rises several times slower into the 16 sense amplifiers,
and the model's sense run carries that into t_sae.

The row was run at typ on two copies of the tree in build/, before the
parameter files of commit 21425b3, one with the patch applied and
control_logic netlisted again, with the commands of the
model bench (``signoff sim signoff/sram16x16.toml model --corner typ``). The
figures are listed below.

===================== ============== ==============
Figure                Without fault  With fault
===================== ============== ==============
t_sae                 0.137 ns       0.780 ns
tau_sa                0.0131 ns      0
Model split at SAE    296 mV         1266 mV
Model access          1.260 ns       1.972 ns
Transistor access     1.276 ns       2.023 ns
Row model_access_typ  met            missed, fault caught
Run                   mdl_fault_good mdl_fault_fault
===================== ============== ==============

With the fault both splits of the sense run lie beyond the precharge level
once the split equation is applied, and SAE to Q no longer depends on the
split, so tau_sa is 0. The whole macro still read both words correctly, 0.75
ns late, and the model stayed within 2.5 % of it. The faulty run took 150 CPU
s, the rerun that the fault check makes of this one-corner row.
