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

The sequencer holds three state flip-flops whose outputs are SLEEP, CLAMP and an
internal grant, so SLEEP and CLAMP never glitch. READY is grant through a latch
that is open while the clock is low. Grant settles in the high phase, so READY
changes only after a falling edge and is steady around every rising edge. Two
more flip-flops release the reset.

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
RST_N  in    Asynchronous reset, active low, released through two flip-flops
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
asks for. The transitions are listed below. Any other code goes to WAKE.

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
before CLAMP falls.

4 Reset
=======

RST_N low puts the sequencer in WAKE at once (SLEEP 0, CLAMP 1, READY 0), so a
reset during power-down turns the header on but grants nothing. Its release
passes through two flip-flops, and the third rising edge after release is the
normal edge m+1. READY therefore rises no earlier than 2.5 periods after the
release.

A low SLEEP sets the clock enable, so the gate opens after a reset even with PD
high, and the sequencer then goes back to ASLEEP along the entry edges.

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

The always-on parts were measured asleep at fast, 1.32 V and 85 C, with VDDP
held at 0 V by the testbench and the sequencer in ASLEEP.

=========================== =========== =======================================
Part                        Current     Budget line
=========================== =========== =======================================
Sequencer, 19 kit cells     201 nA      60 nA, with the next two rows
Clock gate                  7.6 nA
Header gate driver          3.3 nA
Header, VDDP collapsed      30.1 nA     40 nA
=========================== =========== =======================================

The whole block draws 243.6 nA from VDD with CLK running at 100 MHz and
242.3 nA with CLK held low (5.9 nA and 4.8 nA at typical). The clock therefore
costs about 1 nA while asleep.

The kit flip-flop (sg13g2_dfrbpq_1) alone leaks 20 to 30 nA at this corner, so
the sequencer misses its budget line by a factor of about 3.4, and with it the
macro limit of 384 nA is exceeded. The periphery takes SLEEP and CLAMP straight
from the flip-flops without buffers, because a kit buffer strong enough to
matter would leak as much as a flip-flop.
