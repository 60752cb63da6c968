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
held in reset by CLAMP. A write stores D in word A at the end of the hold
window. A read puts word A on Q at t_acc after the edge, and Q holds through
writes and idle cycles until the next read. CLAMP resets Q to zero, so Q is
low through power-down and after the wake-up until the first read.

PD reaches the sequencer through the clock gate. The gate's enable is a latch
that is open while CLK is low and follows the inverse of SLEEP and PD, so the
sequencer sees no clock edge while asleep. The sequencer samples PD at the end
of the PD hold window. When SLEEP falls, the header ramp starts; an access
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
RST_N at x, released inside recovery    The sequencer state is x. The RTL would
or removal, or a pulse shorter than     take the else branch of its reset on an
its minimum                             x, so the model forces its three state
                                        bits to x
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

For the RTL view the forced state bits are variables, so they keep the x
until the sequencer assigns them again. With the synthesised netlist in the
place of the RTL, the same nets are driven by the kit's cell models, which
keep their own state once the force is released, so an x on RST_N reaches
them only through their own reset input. Negative setup or hold figures are
taken as zero.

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

The runs below were made outside CI with ``signoff sim signoff/sram16x16.toml
model --corner C -j 1 --out build/signoff/mdl_C``, the commands of ``make
model-params``, on the extracted array with schematic leaves. The model ran in
Icarus on the parameters of the same run. The CPU seconds are those of every
ngspice process of the run, on a machine shared with other runs. The fs run
already had the detector sweep in a deck of its own, which took its replica
runs from about 32 to 6 CPU s.

======= ============ ================= ========= ========= ======== ===========
Corner  Model (ns)   Transistors (ns)  Error (%) Stale (%) CPU (s)  Run
======= ============ ================= ========= ========= ======== ===========
typ     1.260        1.276             1.28      0.00      207      mdl_typ
slow    2.027        2.063             1.74      0.43      208      mdl_slow
fast    0.833        0.842             1.10      2.54      244      mdl_fast
sf      1.573        1.578             0.30      0.03      236      mdl_sf
fs      1.645        1.663             1.06      0.00      152      mdl_fs
======= ============ ================= ========= ========= ======== ===========

The model is fast by 0.3 to 1.7 %, against the limit of 10 % and the goal of
5 %. The stale share compares each run with the parameter file committed
before it, as a share of the fresh value (the bench now takes the larger of
the two values); the committed files are now those of these runs. The whole-macro
read takes 47 to 80 CPU s of each run and the block runs the rest, about 17.5
CPU minutes for the five corners, above the 12 minutes that the CI budget
gives the model. With the detector deck of the fs run, the typ run on the
copy of the tree in section 9 took 163 CPU s, so the five corners come to
about 14 CPU minutes.

.. image:: model_access.png

The parameters of each run are listed below.

========= ======= ======= ======= ======= =======
Parameter typ     slow    fast    sf      fs
========= ======= ======= ======= ======= =======
t_wl      0.650   1.030   0.437   0.804   0.845
t_rwl     0.075   0.115   0.047   0.081   0.102
C_rbl     6.18    6.07    6.32    6.09    6.12
V_pre     1.20    1.08    1.32    1.08    1.08
V_trip    0.659   0.588   0.732   0.617   0.564
I_rep     156.7   87.1    252.8   107.6   129.0
I_cell    60.8    33.1    99.0    39.8    48.6
C_bl      40.3    38.5    41.9    40.0    39.1
t_sae     0.137   0.213   0.091   0.162   0.178
t_q0      0.395   0.664   0.254   0.516   0.531
tau_sa    0.0131  0.0194  0.0087  0.0153  0.0123
t_vddp    4.92    7.61    3.27    5.20    6.68
t_rbl     0.059   0.092   0.039   0.067   0.076
V_split   0.296   0.262   0.307   0.228   0.316
t_q       0.414   0.692   0.267   0.540   0.546
========= ======= ======= ======= ======= =======

The last three rows are computed by the model.

7 Integration settings
======================

The settings were chosen by one check at typ against gear at reltol 1e-4,
which the bench takes with ``--gear`` (run folder build/signoff/mdl_gear_typ,
with the whole-macro read as a hand copy of its deck in
build/signoff/mdl_typ2). The front, sense, header and whole-macro runs use
trapezoidal integration at reltol 5e-4 with KLU; the DC sweeps, the charge
runs and the cell run keep gear at reltol 1e-4. Both figures are longer under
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
t_rbl at half its value.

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

Three limits of the unknown-value rules were found with the logic bench and
are not covered by any of its cases. With the synthesised sequencer in place
of the RTL, the state forced to X by a bad RST_N is released back to the kit
cell models' own state after 1 ps. The sequencer's clock is delayed by the PD
hold time and RST_N is not, so a release between the RST_N removal time and
the PD hold time after an edge lets the sequencer step on that edge. A read
result due after CLAMP has risen, for RST_N falling within the access time,
is dropped, since the output latches are held in reset, but no bench case
asserts RST_N inside a read.

9 Planted fault
===============

The project row model_access_typ holds the model's access at typical to
1.5 ns, the access goal of the read budget for the worst corner
(architecture, section 5.1), which the typical corner must therefore meet
too. Its planted fault, tests/faults/sae_driver_length.patch, types the
channel of the SAE driver's pull-up in control_logic as 1.3 um instead of
0.13 um. SAE then rises several times slower into the 16 sense amplifiers,
and the model's sense run carries that into t_sae.

The row was run at typ on two copies of the tree in build/, one with the
patch applied and control_logic netlisted again, with the commands of the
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
