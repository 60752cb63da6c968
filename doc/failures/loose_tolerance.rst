===========================================
Looser tolerances stopped the sleep benches
===========================================

To shorten the whole-macro runs, reltol was raised from 1e-4 to 2e-4 with
abstol 1e-10 and vntol 1e-5. The wake bench then stopped at 1.7 ns with
'timestep too small' on the supply node, in the first nanoseconds after the
operating point.

Cause: the tolerances were too loose for the PSP 103 models at the transition
from the operating point with initial conditions to the transient.

Fix: the tolerances went back to gear integration with reltol 1e-4. Run time
was cut instead by a larger maximum step (0.5 ns) in quiet phases and by
starting the awake benches with uic and set cell states.
