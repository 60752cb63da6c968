========================================
Shielded bitlines drew VDDP down in writes
========================================

With the first shield, a VSS line 0.3 um from each bitline, the VDDP drop in
the restore after a write rose from 3.87 to 5.23 % at fast, over the 5 %
limit of the vddp_drop row (runs bl3_access_fast_before and bl3_access_fast,
extracted array).

Cause: in a write the floating bitline used to fall with the driven one
through their 8.1 fF, and in the restore that charge came back from the
partner rather than from VDDP. With the shield every bitline's wire is to
VSS, so the restore draws the whole charge from the rail, and the flipping
cells of a write of the inverse also leave the high sides near 0.85 V.

Fix: the shield track sits 0.4 um from BL and 0.45 um from BLB, which takes
BL0 from 12.75 to 10.77 fF and BLB0 from 14.88 to 13.31 fF. The drop at fast
is 4.93 % (run bl8_access_fast). A slower PRE_N fall did not help. A
decoupling capacitor on VDDP, as review R41 asks for the reads, would restore
the margin.
