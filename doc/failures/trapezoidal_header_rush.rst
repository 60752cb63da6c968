===================================================
Trapezoidal integration stops at the header turn-on
===================================================

With trapezoidal integration at reltol 1e-3, the reset_asleep bench stopped at
18.5 ns (typ) and the retention bench at 46.3 ns (fast), both with 'timestep
too small' on node vdd. The wake bench at slow and the pd_entry bench at fast
ran with the same settings.

Cause: each stop falls about 2 ns after SLEEP falls, when the header turns on
within a nanosecond and charges 7.5 pF of decap and the periphery from VDD
through the bench's 0.5 ohm source. The step in supply current is too abrupt
for the trapezoidal rule at that tolerance, and it is fastest at fast and after
a reset.

Fix: every sleep bench with a wake-up runs with gear integration at reltol
3e-4, which was checked against reltol 1e-4 at the worst corner of each bench.
