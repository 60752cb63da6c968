================================================
Probed power deck found no operating point
================================================

The power breakdown stopped before its transient with 'Transient op failed,
timestep too small' after 242 s, on the deck of a power bench that starts
from its operating point with KLU. The bench itself converged through
dynamic gmin stepping.

Cause: the probed copy adds 42 zero-volt sources in the supply branches
and signal lines of the blocks and 72 more inside the timing control, the
control logic and the output latches. With KLU the operating point reported a singular matrix at
one of these probe branches (v.xdut.xcolumns.xdl3.vp_gates) and gmin and
source stepping both failed.

Fix: the breakdown tool drops klu from the deck's .option lines, so the
default sparse solver is used. The probed deck then converges and its supply
total matches the bench's own energy to 0.1 %.
