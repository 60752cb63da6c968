===========================================
Synthesised sequencer leaks beyond its line
===========================================

Asleep at fast, 1.32 V, 85 C, the synthesised sequencer draws 201 nA from VDD
against the 60 nA line of the leakage budget (block run of power_control).

Cause: each kit flip-flop leaks 20 to 30 nA at this corner, so five of them
cannot fit the line. The budget assumed about 0.1 nA/um of off-current, which
this corner exceeds many times over.

Fix: none yet. The power-down leakage row stays pending. Routes are
long-channel state cells of the project's own, or fewer always-on flip-flops.
