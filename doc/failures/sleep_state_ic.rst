===================================================
Sleep benches woke at once from their initial state
===================================================

The first wake and leakage runs started with SLEEP forced high by .ic on the
sequencer's output, but SLEEP fell within 0.4 ns of the start and the header
turned on. VDDP was 1.15 V at the wake request, and the leakage bench read
12 uA at fast, 85 C.

Cause: a kit flip-flop keeps its state in its slave latch, not on Q. The
operating point was solved with Q forced against the output inverter, so the
latch held the other value and Q followed it once the transient began.

Fix: the netlist converter names every flip-flop and latch after its Q net
(xreg_NET), and the sleep benches now set the slave latch nodes (net5, net1,
net2) and the READY latch as well as Q. The wake bench at typ then read VDDP
at 9 mV at the wake request.
