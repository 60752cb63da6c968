===========================================
Synthesised sequencer leaks beyond its line
===========================================

Asleep at fast, 1.32 V, 85 C, the synthesised sequencer draws 201 nA from VDD
against the 60 nA line of the leakage budget (block run of power_control).

Cause: each kit flip-flop leaks 20 to 30 nA at this corner, so five of them
cannot fit the line. The budget assumed about 0.1 nA/um of off-current, which
this corner exceeds many times over.

Fix: the sequencer now holds three flip-flops, the READY latch and six gates
placed by hand, each gate in its least leaking sleep state, for 92.6 nA by the
kit cell leakage table. Two flip-flops cannot hold the sequence, and the SLEEP
flip-flop must store 1 asleep (power-down sequencer note, section 6). The
budget line of 70 nA is still missed by about 23 nA, and the power-down row is
met through the bitcell, the header and the clock gate as well (leakage bench,
382.3 nA, run lk_final2).
