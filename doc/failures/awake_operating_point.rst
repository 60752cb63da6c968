===========================================
Operating point of the awake macro stalls
===========================================

The awake benches (checkerboard, access, power) were first moved from a
reset with five idle cycles to an operating point with the storage nodes set
by .ic and RST_N held low. At the typical corner the operating point of the
whole macro was still in dynamic gmin stepping after 9.7 CPU minutes, for
both integration settings tried, and both runs were stopped.

Cause: the macro holds about 3,900 PSP transistors, many of them in
bistable latches (input flip-flops, sense amplifiers, output latches) with
no reset, and each Newton iteration costs about 32 ms. gmin stepping needs
hundreds of iterations to leave those latches.

Fix: the awake benches power up instead. VDD and VDDA ramp from 0 V over the
first nanosecond with uic, the storage nodes start from .ic and hold through
the ramp, and RST_N is released at 3 ns. The first access comes on the third
rising edge, against the sixth before.
