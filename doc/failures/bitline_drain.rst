===============================================
Floating bitlines drain into the collapsed rail
===============================================

Asleep at fast, 1.32 V, 85 C, each data cell leaks 1.18 nA inside the macro
against 1.07 nA in a column whose bitlines float free (leakage bench, run
pdn_leak_ref, and a one-column testbench of the same corner). The bitlines sit
at 23 to 26 mV in the macro, with VDDP at 7.8 mV.

Cause: the bitline PMOS of the precharge, the write driver pull-ups and the
sense amplifier isolation have their gates and n-wells on the collapsed VDDP,
so they conduct from the bitlines into VDDP. The bitlines then settle at about
22 mV instead of 42 mV, and the access device of every cell that stores a one
sees less reverse gate bias and leaks more.

Fix: proposed, not yet made. With the n-wells of those seven PMOS per column
on VDD, a column leaks 1.107 nA a cell with its bitlines at 36 mV, against
1.199 nA with the wells on VDDP, and the wells draw 0.05 nA a column from VDD.
This saves about 23 nA in the macro. In operation the wells sit at most 5 % of
VDD above VDDP, so the devices lose almost none of their drive.
