=========================================
Power-down sequencer and clock gate
=========================================

1 Design
========

The power controller (``power_control``) orders entry into power-down and
wake-up. It contains three parts on the always-on supply VDD: a static clock
gate drawn in transistors, a sequencer written in SystemVerilog and synthesised
to kit standard cells, and the periphery header (see the header sizing note).
The sequencer takes its clock from the gate, so while asleep its flip-flops see
no clock edge even though CLK keeps running.

The sequencer holds three state flip-flops whose outputs are SLEEP, CLAMP
(stored inverted) and an internal grant, so SLEEP and CLAMP never glitch. READY
is grant through a kit latch with reset (sg13g2_dllrq_1) that is open while the
clock is low. Grant settles in the high phase, so READY changes only after a
falling edge and is steady around every rising edge. The netlist holds nine kit
cells: three flip-flops, the latch, one inverter and four NOR gates.

2 Ports
=======

The controller and its parts have the ports below, in netlist order.

============== ================================================================
Subcircuit     Ports
============== ================================================================
power_control  CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS
clock_gate     CLK PD SLEEP GCLK VDD VSS
sequencer      clk pd rst_n sleep clamp ready VDD VSS
header         SLEEP VDD VDDP VSS
q_clamp        Q SLEEP VSS
============== ================================================================

The signals are described below.

====== ===== ===================================================================
Port   Dir   Description
====== ===== ===================================================================
CLK    in    Macro clock, runs in power-down
PD     in    Power-down request, sampled on rising edges of the gated clock
RST_N  in    Asynchronous reset, active low, released synchronously by the system
SLEEP  out   High turns the header off and clamps Q low
CLAMP  out   High clamps the word lines and resets the CE, WE and output latches
READY  out   High when accesses are accepted
GCLK   int   Gated clock of the sequencer
====== ===== ===================================================================

3 Sequence
==========

Each row below is one rising edge of CLK. SLEEP and CLAMP change within about
1 ns of the edge (0.6 to 0.95 ns at typical with the estimated periphery load),
and READY about 0.55 ns after the following falling edge.

======= ==== ============ ======= ======= ======= ==============================
Edge    PD   State after  SLEEP   CLAMP   READY   Action
======= ==== ============ ======= ======= ======= ==============================
n       1    DRAIN        0       0       1 -> 0  READY falls after the next falling edge
n+1     1    WAKE         0       1       0       Word lines and latches clamped
n+2     1    ASLEEP       1       1       0       Header off, clock gate closes
m       0    WAKE         0       1       0       Header on, VDDP ramps
m+1     0    ACTIVE       0       0       0 -> 1  READY rises after the next falling edge
m+2     x    ACTIVE       0       0       1       First access accepted
======= ==== ============ ======= ======= ======= ==============================

A request that changes during entry or wake-up moves on to the end state it now
asks for. The next state is formed by the three equations below, with s, c and g
the present SLEEP, CLAMP and grant.

=========== ===========================
Bit         Next value
=========== ===========================
SLEEP       PD and c and not g
CLAMP       s or (PD and not g)
grant       not PD and not s
=========== ===========================

On the four legal codes they give the transitions below.

======== ============ ============
State    PD = 1       PD = 0
======== ============ ============
ACTIVE   DRAIN        ACTIVE
DRAIN    WAKE         ACTIVE
WAKE     ASLEEP       ACTIVE
ASLEEP   ASLEEP       WAKE
======== ============ ============

The state after edge n+1 and the state after edge m are the same, so a PD pulse
during entry never reaches ACTIVE without one period in WAKE once the clamps are
set, and ASLEEP is left only through WAKE, with the header on for a full period
before CLAMP falls. The same holds for the four illegal codes: SLEEP rises only
from a clamped code without grant, and every code with SLEEP goes to a code with
CLAMP and without grant, so no code turns the header on and releases the clamps
at the same edge.

4 Reset
=======

RST_N low puts the sequencer in WAKE at once (SLEEP 0, CLAMP 1, READY 0), so a
reset during power-down turns the header on but grants nothing. RST_N is
asserted asynchronously and released synchronously to CLK by the system, so the
macro has no release flip-flops. The first rising edge after the release acts
as edge m+1, READY rises after the falling edge that follows, and the next
rising edge takes the first access. RST_N must stay low for at least one clock
period, which covers the VDDP ramp, so VDDP is within 5 % of VDD whenever CLAMP
falls. The wake_reset testbench checks this with a pulse of exactly one period
released 1 ns before an edge.

A low SLEEP sets the clock enable, so the gate opens after a reset even with PD
high, and the sequencer then goes back to ASLEEP on the first edge after the
release.

5 Clock gate
============

GCLK is CLK AND EN. EN is a set-reset latch of two NOR gates on VDD:

* set while CLK is low and PD or SLEEP is low,
* cleared while CLK is low, SLEEP and PD are high and EN is set.

EN therefore changes only in a low phase and GCLK has no runt pulse from a
normal entry or wake. Every gate that CLK reaches has its other input holding
the output while asleep. In each series stack the holding device sits at the
rail end and the CLK device at the output. The other order lets a falling CLK
kick the stack node below VSS, which turns the holding device on and pumps
charge from VDD (18 nA at fast and 85 C when simulated that way). Power-up with
PD high, a PD low for one edge and a reset while asleep all set EN, so the clock
never stays off with the header on.

PD falling within a few hundred picoseconds of a rising edge cuts the set pulse
short. The latch then either flips before the edge, flips just after it, or
falls back and stays clear until the next low phase. In the first two cases
that edge is edge m and GCLK rises late, so its first high phase is shorter than
the CLK high time. In the third case the next edge is edge m. The table below
gives the typical-corner run, with PD and CLK through kit buffers and the offset
taken between their 50 % crossings.

================ ================ ================ ===============================
PD before edge   First GCLK rise  First GCLK high  Edge m
================ ================ ================ ===============================
450 ps           +0.15 ns         5.01 ns          that edge
340 ps           +0.23 ns         4.93 ns          that edge
280 ps           +0.31 ns         4.85 ns          that edge
250 ps           +10.13 ns        5.03 ns          next edge (EN peaks at 0.48 V)
190 ps           +10.13 ns        5.03 ns          next edge
================ ================ ================ ===============================

Only a set pulse that leaves the latch balanced can delay EN further. The delay
grows with the logarithm of the imbalance, so a first GCLK pulse shorter than the
0.17 ns minimum pulse width of the kit flip-flop at slow has a negligible
probability for one wake-up. That balanced case was not simulated.

6 Leakage
=========

The always-on parts draw the currents below asleep at fast, 1.32 V and 85 C.
The cell figures are the sum of each kit cell's current in its sleep state from
the kit cell leakage table (device off-current note, section 3). The last row is
the leakage bench (``signoff sim signoff/sram16x16.toml leakage --corner fast``,
schematic, run pdn_leak_ref), VDD current less the header channel.

=================================== ============ ===============================
Part                                Current      Sleep state
=================================== ============ ===============================
SLEEP flip-flop                     26.2 nA      Q 1, D 1, clock low
CLAMP and grant flip-flops          41.4 nA      Q 0, D 0, clock low
READY latch (dllrq)                 17.4 nA      open, D 0
Inverter and four NOR gates         17.2 nA
Sequencer, nine cells               102.2 nA     budget line 70 nA
Clock gate                          9.5 nA
Header gate driver                  2.4 nA
Always-on side, leakage bench       118.8 nA
=================================== ============ ===============================

The first cut held five flip-flops, a latch and eleven gates (201 nA). Two
flip-flops were removed with the release synchroniser, the gates were mapped to
NOR forms, and the AND, OR, multiplexer and NAND-with-inverted-input cells,
which leak 5 to 13 nA in their sleep state, are kept out of the synthesis. The
sequencer still misses its budget line by about 32 nA, because three kit
flip-flops and a latch alone leak 85 nA at this corner.

The whole macro draws 463.7 nA asleep with CLK running and 463.5 nA with CLK held
low in the same run, so the clock costs 0.18 nA while asleep.

7 Flow and timing exception
===========================

The stock OpenROAD flow places and routes the synthesised netlist as it is,
with no port buffers, no clock tree and no repair, so the routed netlist holds
the same nine cells that the transistor benches simulate. flow/run_flow.sh
then times it with OpenSTA one corner at a time, on the kit's slow and fast
Liberty with a 5 % derate. The clock carries the clock gate's measured
CLK-to-GCLK delay as its source latency, and PD and RST_N are timed from CLK
at the macro's pin with their datasheet hold and removal times as smallest
input delays.

One check is excluded. The READY latch's removal of RST_N is not timed,
because the latch's D is grant, which the same RST_N holds at 0, so READY
stays 0 whether the release comes before or after the latch closes. Without
the exception the flow reads -0.221 ns at slow and -0.092 ns at fast on that
check alone, since the kit latch needs about 0.24 ns of removal against the
0.02 ns of RST_N. Recovery of the latch and removal of the three flip-flops
stay checked. With the datasheet's removal and hold, which carry a guard
band of 50 ps over the transistor searches, the worst slack is 0.048 ns at
slow and 0.052 ns at fast in the CI run of commit 4e80800. Without the guard
band it was -0.002 ns at slow, on a flip-flop's removal against a measured
RST_N removal of 0.00 ns (local run lead_flow).
