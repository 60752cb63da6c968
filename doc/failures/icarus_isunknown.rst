========================================
$isunknown passed every unknown check
========================================

The first run of the directed model cases passed every case on the previous
model, including the RST_N cases of the synthesised sequencer whose state
was plainly known in a trace of the same run.

Cause: Icarus Verilog 13 returns 1 from ``$isunknown`` for a vector of known
bits, so every check of the form "this state must be x" passed.

Fix: the testbench finds an x by reduction (``^value === 1'bx``). The other
checks compare with ``===`` and ``!==``, which Icarus evaluates correctly.
