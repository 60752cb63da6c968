=================================================
Split bench lost sample 30 at sf to the old solver
=================================================

With the column slice that takes its loads from spice/array_slice.sp, sample
30 of the split bench at sf failed in the settings of the time (gear,
reltol 1e-4, SPARSE 1.3, output step 10 ps as the largest step). Dynamic
and true gmin stepping, source stepping and the transient fallback all failed
with every node at NaN, the trouble reported on VDDP, and the measures had no
values (run cpu_split_sf_old).

Cause: the operating point of that mismatch draw did not converge with the
pivoting of SPARSE 1.3, even with the 1e12 ohm shunt on every node.

Fix: the split deck now solves with KLU and allows steps up to 100 ps. All 30
samples at sf then ran (run cpu_split_sf_new), with the smallest split at
273.5 mV and no sense error. The other 29 samples agree with the old settings
to within 0.22 %.
