===========================================
Output latches draw current in every write
===========================================

The power breakdown by block gave 0.60 pJ in the output latches in each
write cycle, while Q does not move (doc/power_breakdown.rst, schematic, typ).

Cause: the sense amplifier's PMOS isolation devices are on while SAE is low,
so in a write the sense node on the low bitline follows it down to about one
PMOS threshold. The latch's input gates then sit near their trip point for the
rest of the write and conduct from VDDP to VSS.

Fix: a second PMOS in series with each isolation device, gated by WEN, keeps
the sense nodes at VDDP through a write. Both devices are 1 um wide, twice the
old width, so the path from the bitline to the sense node keeps its
resistance in a read. The power bench then gave 287.6 uW against 324 uW before
this change and the two others made with it (run me_power, typ).
