==================================================
Split bench lost one sample to its operating point
==================================================

In the CI run of commit d2ca4de, sample 28 of the split bench at sf could not
find its operating point: dynamic and true gmin stepping, source stepping and
the transient fallback all failed, with the trouble reported on VDDP.

Cause: the operating point of the column slice under that mismatch draw, with
its latches and flip-flops, did not converge from ngspice's start.

Fix: the split deck sets rshunt=1e12, a shunt of 1e12 ohm on every node,
which draws about 1 pA a node against the microamperes of a read. Sample 28
then gave 377 mV, and a rerun of all 150 samples gave 344 mV at worst with no
sense error. The option is set in that deck only, because the leakage bench
measures nanoamperes.
