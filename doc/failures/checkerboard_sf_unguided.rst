==============================================
Unguided checkerboard stopped at sf
==============================================

With the awake operating-point guesses cut to their header lines after the
data latch change, the checkerboard at sf stopped with 'timestep too small'
on node vdd at 6.54 ns, just after the first rising edge (run in_cb_sf,
extracted array, schematic periphery, trapezoidal at reltol 5e-4). The
operating point had needed dynamic gmin stepping. At typ the same deck ran
with 0 wrong bits (run in_cb_typ).

Cause: without guesses, gmin stepping leaves some bistable nodes of the
periphery in a state that the first clock edge then flips hard, and the
trapezoidal rule at this tolerance cannot follow the supply current (failure
note on looser trapezoidal settings). Which node flips was not isolated.

Fix: the awake guesses are kept, with only the 64 lines of the data latch
nodes removed, so that no guess names the latch's former node y. The
checkerboard at sf then wrote and read its pattern with 0 wrong bits (run
in_cb_sf_guess, 419 CPU s). The guesses are to be regenerated with ``make
nodesets`` on the new latch.
