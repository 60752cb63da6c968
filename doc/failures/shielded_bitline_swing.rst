=============================================
Shielded bitlines swung too little at the trip
=============================================

Once a VSS line was drawn between BL and BLB, the smallest main bitline swing
at the replica trip fell from 128.6 to 88.3 mV at slow, below the 100 mV of
the bitline_swing row (run bl1_swing_mid_slow, extracted array).

Cause: without the shield the falling line saw its 8.1 fF of pair
capacitance in series with the floating partner, so it discharged as if it
were about 4 fF lighter. With the shield the whole wire is to VSS, while the
replica bitline, 1.1 fF of wire over rows 0 to 2, was unchanged and tripped
the detector as early as before.

Fix: RBL now runs over rows 0 to 6 beside a VSS line, as a data bitline does,
so five more off access devices and 3.7 fF more wire slow the replica by the
same kind of load. The swing was 133.2 mV at slow (run bl1_array_run), and
148.1 mV once the shield moved further from both lines (run bl8_array_run).
The split at SAE is larger than before, because the high bitline no longer
follows the low one.
