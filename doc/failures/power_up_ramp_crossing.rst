===================================================
Power-up ramp stopped the access bench at ss_capbcs
===================================================

The access bench, when it powered VDD and VDDA up from 0 V over the first
nanosecond with uic and ran gear integration at reltol 5e-4, stopped with
'timestep too small' on node vdd at 4.39 ns at ss, 1.20 V, 25 C with the cap
corner at bcs. The same deck ran at the other three crossings.

Cause: not traced further. The stop falls after RST_N is released at 3 ns and
before the first rising edge of CLK at 5 ns, in the part of the run that only
the power-up ramp and the uic start produce.

Fix: the awake benches now start from the operating point with both rails at
their value and the cells set by .ic. The access bench in that form ran at all
four crossings, 1.563 ns at ss_capbcs.
