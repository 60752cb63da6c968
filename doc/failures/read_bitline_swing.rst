===========================================
Skewed word-line drivers let bitlines empty
===========================================

With the first skewed word-line drivers a read bitline discharged to 0 V.

Cause: the slow falling edge of the word line left the cell reading long after
SAE.

Fix: the fall path of the word-line driver was strengthened and the driver
re-tuned for 0.248 ns from WLEN to the word line at slow. The low bitline of a
read still ends between 0.05 V and 0.17 V, which costs read power.
