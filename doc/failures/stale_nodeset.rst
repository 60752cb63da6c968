=============================================
Stale operating-point guesses stop the bench
=============================================

After the sequencer's next-state gates were placed by hand, the leakage bench
at fast, 85 C stopped before its transient with ".nodeset syntax error" on
``v(xdut.xpower.xsequencer.x_3_.net1)`` (run lk_all, first attempt). The
guesses in benches/nodeset still named nodes inside the synthesised gates of
the former netlist.

Cause: ngspice only warns about a .nodeset on an unknown node at the top
level, but it stops on one whose path runs through a subcircuit instance that
no longer exists. Every renamed or removed instance of the sequencer therefore
breaks the benches that include those guesses (leakage, and the awake and
asleep benches).

Fix: the guesses are regenerated with ``make nodesets`` whenever the sequencer
netlist changes. The runs of the new sequencer recorded in the power-down
sequencer note were made with the 16 stale lines of leakage.inc and the 8 of
asleep.inc and awake.inc removed, so their operating points start without
guesses for the sequencer's gates. The leakage run then took 286 CPU seconds
against 173 s with full guesses.

The same stop comes from a node that is gone inside an instance that stays.
When the data latch lost its storage inverter, every bench that includes the
awake, asleep or leakage guesses stopped on ``v(xdut.xlatd0.y)`` (runs
in_pow_new and in_leak_new, first attempt). The asleep and leakage files
were cut to their header lines, and the sleep benches that followed started
without guesses. The awake file was cut too at first, but the checkerboard at
sf then stopped (failure note on the unguided checkerboard at sf), so it keeps
its guesses with the 64 lines of the latch nodes removed.
