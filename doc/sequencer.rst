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
falling edge and is steady around every rising edge. The netlist holds ten kit
cells: three flip-flops, the latch and six gates placed by hand in the RTL, one
of which inverts the stored CLAMP (section 6).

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

=========== ===========================================
Bit         Next value
=========== ===========================================
SLEEP       PD and (c or s)
CLAMP       s or (PD and not (g and not c))
grant       not PD and not s
=========== ===========================================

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
before CLAMP falls. The same holds for the four illegal codes. SLEEP rises only
from a clamped code, and every code with SLEEP goes to a code with CLAMP and
without grant, so no code turns the header on and releases the clamps at the
same edge. The illegal code with CLAMP and grant but no SLEEP goes to ASLEEP
with PD high, and to ACTIVE with PD low, with the header on in both codes.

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

Every device that is off asleep, with CLK low or high, is a long PMOS (0.3 um
by 0.5 um), a stack of two NMOS, or the output PMOS of 1.2 um by 0.2 um, whose
NAND is wider so that both GCLK edges stay within 10 ps of those of the former
0.6 um by 0.13 um device. The enable side of that NAND is two 1.4 um devices
in series, which drive as one of 0.8 um and stay a stack of two when CLK is
held high. Asleep the gate leaks 3.2 nA with CLK low or high once its stack
nodes have settled (kit cell leakage run, 1.9 to 2 us). Read from 30 to 40 ns
it shows 8.4 and 9.3 nA, because the falling enable has pushed those nodes
below VSS. After a wake request, EN is set about 0.2 ns later than with the
former sizes, well inside the low phase. The edge and EN figures come from runs
of the gate alone with flip-flops and a latch as its load, at ss and 1.08 V
(125 C for the edges, 85 C for EN), which are not kept in the project.

PD falling within a few hundred picoseconds of a rising edge cuts the set pulse
short. The latch then either flips before the edge, flips just after it, or
falls back and stays clear until the next low phase. In the first two cases
that edge is edge m and GCLK rises late, so its first high phase is shorter than
the CLK high time. In the third case the next edge is edge m. The table below
gives the typical-corner run, with PD and CLK through kit buffers and the offset
taken between their 50 % crossings. It was made with the former device sizes
and has not been repeated, so its offsets may now be up to about 0.2 ns
larger.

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

The longest wake-up comes from a PD fall just inside the window, which the
edge after it refuses, so that the next edge is edge m. The wake bench places
its PD fall there. The place was found on the whole macro (``signoff sim
signoff/sram16x16.toml wake --corner CORNER``, extracted array, schematic
periphery) by moving the start of the PD source's fall before the 50 % point
of the CLK source. The offset at the pins is about 0.06 ns shorter. At typical
the next edge woke the macro up to 0.65 ns and that edge from 0.70 ns. At fast
the boundary lies between 0.45 and 0.65 ns, so a typical-corner placement
would wake the fast macro on the edge before the one that the bench reads.
The runs are listed below.

======== ============== ==================== ========================== ==================
Corner   Lead (ns)      PD before edge at    Edge m, wake-up            Run
                        the pins (ns)
======== ============== ==================== ========================== ==================
typ      0.45           about 0.39           next edge, 31.680 ns       in_wlead045
typ      0.65           about 0.59           next edge, 31.880 ns       in_wlead065
typ      0.70           about 0.64           that edge                  in_wlead070
typ      0.75           about 0.69           that edge                  in_wlead075
typ      0.85           about 0.79           that edge                  in_wlead085
fast     0.30           0.247                next edge, 31.092 ns       in_wlead030_fast
fast     0.45           0.397                next edge, 31.242 ns       in_wlead045_fast
fast     0.65           0.599                that edge                  in_wlead065_fast
======== ============== ==================== ========================== ==================

The bench uses a lead of 0.40 ns, which keeps about 80 ps from the fast
boundary, so every corner wakes on the next edge. A run that woke on the
refusing edge would show no rising Q after the read edge, and its wake-up
measure would fail rather than report a short time. The wake-up figures at
this placement are given below (run in_wake_all, 0 wrong bits at every
corner).

======== ===================== ================
Corner   PD before edge at     Wake-up (ns)
         the pins (ns)
======== ===================== ================
typ      0.344                 31.630
slow     0.341                 32.428
fast     0.348                 31.192
sf       0.347                 31.972
fs       0.339                 32.012
======== ===================== ================

At slow, the corner of the longest wake-up, gear at reltol 1e-4 gives
32.419 ns and 23.63 mV at the request against 32.428 ns and 23.63 mV at the
bench's 2e-4 (a copy of run in_wake_all's deck in build/in_gear/wake_slow,
117 CPU s), so the bench keeps its setting.

A PD fall anywhere in the window adds at most the rest of the window, so the
wake-up is bounded by the gate window plus three clock periods plus the read
access time, 0.96 + 30 + 2.24 = 33.2 ns at slow and 0.43 + 30 + 0.92 = 31.4 ns
at fast, with the window and access figures of the pin timing note.

6 Leakage
=========

6.1 Sleep state
---------------

Asleep, the sequencer holds ASLEEP with PD high and its clock low. The
next-state gates are placed by hand in the RTL so that each one sits in the
least leaking state of its cell there. A NAND gate leaks least with its inputs
low and a NOR, AOI or OAI gate with every input high, so the gates are chosen
to match the sleep levels of PD (1), SLEEP (1), CLAMP (1), the stored CLAMP
(0) and grant (0). The gates are listed below.

=============== ========= =================================== ================
Instance        Cell      Function                            Sleep inputs
=============== ========= =================================== ================
grant_gate      nor3_1    not (PD or s or s)                  1 1 1
hold_gate       nand2_1   not (g and not c)                   0 0
clamp_gate      a21oi_1   not ((PD and hold) or s)            1 1 1
sleep_gate      o21ai_1   not ((c or s) and PD)               1 1 1
sleep_inverter  nand2_1   SLEEP next value, both inputs tied  0 0
clamp_inverter  nand2_1   CLAMP, both inputs tied             0 0
=============== ========= =================================== ================

A NAND gate with both inputs tied stands in for an inverter, because its off
pull-down is a stack of two devices (0.5 nA against 1.4 nA for inv_1), and the
NOR of grant takes SLEEP on two inputs for a stack of three (0.8 nA against
1.3 nA). The OAI gate is the costliest, because the SLEEP state must follow PD
in ASLEEP, so some gate must invert PD there and keep one off PMOS with its
gate on PD. CLAMP comes from one inverting gate of its flip-flop, which has a
single input and cannot glitch.

The always-on parts then draw the currents below at fast, 1.32 V and 85 C.
The cell figures come from the kit cell leakage table (device off-current
note, section 3, ``make cell-leakage``, with the clock gate and header leaf as
they are now, the clock gate settled from 1.9 to 2 us). The last row is the
leakage bench (``signoff sim signoff/sram16x16.toml leakage --corner fast``,
extracted array, run lk_fix2), VDD current less the header channel in its
worst case, CLK held high with the input pins high.

=================================== ============ ===============================
Part                                Current      Sleep state
=================================== ============ ===============================
SLEEP flip-flop                     26.2 nA      Q 1, D 1, clock low
CLAMP and grant flip-flops          41.5 nA      Q 0, D 0, clock low
READY latch (dllrq)                 17.4 nA      open, D 0
Six gates of the table above        7.6 nA
Sequencer, ten cells                92.6 nA      budget line 70 nA
Clock gate                          3.2 nA       PD and SLEEP high, either CLK
Header gate driver                  1.2 nA
Always-on side, leakage bench       103.8 nA
=================================== ============ ===============================

The bench reads 6.8 nA more than the sum of the cells, 97.0 nA. Of that rest,
3.7 nA is gate current that SLEEP and CLAMP drive into NMOS gates whose
channels sit at VSS asleep, in the clamps and in gates of the sequencer
(failure note on the leakage with CLK held). The remainder was not traced.

6.2 Limits of the state cells
-----------------------------

Two flip-flops cannot hold the sequence. SLEEP must come from a flip-flop, and
ASLEEP is the only state with SLEEP high, so the other three states would share
one code. With SLEEP decoded from two bits instead, ACTIVE, DRAIN and WAKE are
each reached from the other two (ACTIVE to DRAIN, DRAIN to WAKE, WAKE to
ACTIVE), and three states that step pairwise cannot all be neighbours in a
two-bit code. One of those steps then changes both bits and can pass through
the fourth code, ASLEEP, for which the decoded SLEEP glitches. Routing that
step through another state adds one period to the wake-up, which is 31.8 ns
at slow now (run lk_wake_slow3), so about 42 ns against the 40 ns limit.

The three flip-flops cannot all store 0 asleep. The kit offers reset
flip-flops (dfrbpq) and no set flip-flop but the scan cell sdfbbp, and RST_N must
put the sequencer in WAKE with SLEEP low, so the SLEEP flip-flop resets to 0 and
stores 1 in ASLEEP (26.2 nA against 20.7 nA for Q 0). CLAMP is stored
inverted for the same reason, and grant is 0 asleep.

A clock held high asleep would leave the flip-flops storing 0 at 19.7 nA, the
SLEEP flip-flop at 27.8 nA and the READY latch closed at 14.7 nA, about 3 nA
less in all. The gate would then have to raise GCLK when it closes in a low
phase, which gives the sequencer an extra rising edge at which a falling PD
could be taken as edge m about 5 ns before the next CLK edge takes edge m+1,
before VDDP has ramped. The clock stays low asleep.

6.3 Attempts
------------

Each row below is one run of the leakage bench at fast, 85 C on the extracted
array, with every change of the rows above it in place. The runs of the
present sequencer were made with the stale operating-point guesses of its
former gates removed (failure note on stale guesses).

==================================================== ======== ====== ====== ========= ==============
Change                                               Total    Array  Header Always-on Run
==================================================== ======== ====== ====== ========= ==============
None, as in run arr_leak                             425.8    282.8  21.9   121.1     lk_base
Bitcell pull-down 0.35 um (bitcell sizing note)      400.3    257.3  21.9   121.1     lk_pd35_pu50
Hand-placed gates, clock gate, header 72 um          386.7    257.2  19.7   109.7     lk_all
CLAMP NAND, grant NOR3, header 68 um, driver         383.4    257.2  18.6   107.6     lk_final
Stacked off NMOS in the clock gate                   382.3    257.2  18.6   106.4     lk_final2
Six macros, worst case CLK held high, pins high      385.9    256.6  18.6   106.9     lk_old
Q clamp and latch clamp 0.15 um, stacked NAND enable 382.8    256.6  18.6   103.8     lk_fix2
==================================================== ======== ====== ====== ========= ==============

All figures are in nA. The run lk_all held the hand-placed gates with an
inv_1 for CLAMP and a nor2_1 for grant, the clock gate with its longer off
PMOS and wider output stage, and the 72 um header with a long SLEEP inverter
PMOS. The run lk_final added the 0.6 um gate pull-down of the header driver.
The clock costs 1.2 nA asleep in lk_final2 (row leakage_clock). The rows up to
lk_final2 ran CLK running with the input pins low. The last two rows give the
worst of six sleeping macros, CLK running, held low and held high, each with
the input pins low and high, and their totals include 3.8 nA drawn from the
pins held high (failure note on the leakage with CLK held).

7 Flow and timing exception
===========================

The stock OpenROAD flow places and routes the synthesised netlist as it is,
with no port buffers, no clock tree and no repair, so the routed netlist holds
the same ten cells that the transistor benches simulate. Every synthesised
cell is marked as not to be touched before the floorplan (flow/keep_cells.tcl),
because the floorplan step otherwise sizes up cells on a failing path. With
the constraints below and no such mark, it turned the CLAMP and grant gates
into sg13g2_a21oi_2 and sg13g2_nor3_2 (run fl_trial). flow/run_flow.sh then
times the routed netlist with OpenSTA one corner at a time, on the kit's slow
and fast Liberty with a 5 % derate.

The constraints take every pin window from flow/pin_timing.tcl, which the pin
timing searches write with their guard band, at the corner being timed. They
are listed below.

=================== ============================================ =========== ===========
Constraint          Value                                        slow (ns)   fast (ns)
=================== ============================================ =========== ===========
Clock period        100 MHz                                      10          10
Source latency      CLK to GCLK of the clock gate, early less    0.152/0.168 0.071/0.079
                    5 % and late more 5 %
PD largest delay    Period less the guarded PD setup             9.73        9.87
RST_N largest delay Period less the guarded RST_N recovery       9.88        9.93
PD smallest delay   Guarded PD hold                              0.14        0.10
RST_N smallest      Guarded RST_N removal                        0.04        0.06
delay
=================== ============================================ =========== ===========

The delays of PD and RST_N are counted from CLK at the macro's pin, so the
latency and the clock gate's delay count against every window. The timing
derate does not reach a source latency, so the latency carries the 5 % itself.

One check is excluded. The READY latch's removal of RST_N is not timed,
because the latch's D is grant, which the same RST_N holds at 0, so READY
stays 0 whether the release comes before or after the latch closes. Without
the exception the flow reads -0.221 ns at slow and -0.092 ns at fast on that
check alone, since the kit latch needs about 0.24 ns of removal against the
0.02 ns of RST_N. Recovery of the latch and removal of the three flip-flops
stay checked.

With a 50 ps guard band on every window the worst slack was -0.007 ns at
slow, on the setup of PD through the SLEEP gate and its inverter to the SLEEP
flip-flop, whose slow Liberty asks 0.215 ns of setup at 125 C (run
fl_trial2). The search had found 0.205 ns at 85 C. The PD setup of the
datasheet therefore carries a guard band of 60 ps, which moves it from 0.26
to 0.27 ns at slow and from 0.12 to 0.13 ns at fast.

The worst slack of each check is listed below for the routed netlist with
the files of the pin timing note, section 9.3 (run fl_final).

=================== ========== ==========
Check               slow (ns)  fast (ns)
=================== ========== ==========
PD setup            0.0030     0.0416
PD hold             0.0616     0.0609
RST_N recovery      0.0716     0.0618
RST_N removal       0.0347     0.0451
=================== ========== ==========

The PD setup at slow is the worst check of the flow, and it is met by 3 ps.
A later change of the SLEEP gates or the clock gate's delay must therefore
be followed by the pin searches and the flow, in that order.
