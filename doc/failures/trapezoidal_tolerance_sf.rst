===================================================
Looser trapezoidal settings stopped the checkerboard
===================================================

The checkerboard at sf, started from its operating point with trapezoidal
integration at reltol 1e-3 and trtol 20, stopped at 60.7 ns with 'timestep
too small' on node vdd. A 100 ns run at sf with xmu 0.3 added stopped at
10.3 ns on the same node. The same deck at reltol 1e-3 with the default trtol
ran through 100 ns.

Cause: every stop falls on node vdd, which the bench feeds through its
0.5 ohm source and which carries the supply current steps of the whole
macro. A larger trtol or reltol lets the step grow between accesses,
and at a later current step the step was cut down to 6e-22 s without a
converged point. Damping the rule with xmu made the stop earlier.

Fix: trtol stays at its default of 7. A looser charge tolerance (chgtol
1e-13 against 1e-14) stopped the same way at typ, at 40.7 ns. At reltol 1e-3
with the default trtol the inverse pass at fs then stopped as well, at
206.4 ns, so both checkerboard passes run trapezoidal integration at reltol
5e-4, which ran that case with no wrong bit.
