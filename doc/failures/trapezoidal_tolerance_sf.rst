===================================================
Looser trapezoidal settings stopped the checkerboard
===================================================

The checkerboard at sf, started from its operating point with trapezoidal
integration at reltol 1e-3 and trtol 20, stopped at 60.7 ns with 'timestep
too small' on node vdd. A 100 ns run at sf with xmu 0.3 added stopped at
10.3 ns on the same node. The same deck at reltol 1e-3 with the default trtol
ran through 100 ns.

Cause: node vdd sits behind the bench's 0.5 ohm source with little
capacitance of its own, so its time constant is far below the steps that
trapezoidal integration takes between accesses. A larger trtol lets the step
grow, and at the next supply current step the step was cut down to 6e-22 s
without a converged point. Damping the rule with xmu made the stop earlier.

Fix: the checkerboard keeps trtol at its default of 7. A looser charge
tolerance (chgtol 1e-13 against 1e-14) stopped the same way at typ, at 40.7 ns,
and is not used either.
