==================================================
The first checkerboard run took most of an hour
==================================================

The first typical checkerboard run spent 6.5 minutes in its operating point
and was stopped after 46 CPU minutes without finishing.

Cause: the deck's .tran step of 20 ps also set ngspice's maximum step, so
every one of the 700 ns was simulated in steps of at most 20 ps, at about
32 ms an iteration for the whole macro. The operating point of about 4,000
MOSFETs with many latches needed long gmin stepping.

Fix: the awake benches run .tran 0.1n with a maximum step of 0.5 ns and start
with uic from set cell states. A 20 ns run of the access bench went from
252 s to 69 s of CPU time.
