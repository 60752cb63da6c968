=====================================
Narrow long header misses the wake-up
=====================================

A header of 45 um by 0.5 um with 5.6 pF of MIM decap held the restore drop to
4.4 % at fast, but VDDP took 11.9 ns to reach 95 % of VDD at slow, beyond the
one period before CLAMP falls (header leaf, sizing runs).

Cause: the decap that holds the restore drop must be charged through the header
at every wake-up, so the ramp time grows with the decap and falls with the
header width, and the width sets the leakage.

Fix: 80 um by 0.5 um with 7.5 pF of decap and a stronger gate pull-down. The
macro then drops 4.84 % at fast and VDDP reaches 95 % 8.06 ns after SLEEP falls
at slow, for 21.9 nA of header leakage against 30 nA in the first cut.
