=======================================
Sense error at slow after the power cut
=======================================

The fourth power attempt shrank the sense amplifier (input pair 1.2 um by
0.3 um, load pair 0.4 um, foot 0.8 um), the output latch and the control
drivers, and brought the power bench to 267.2 uW at typ. The CI run of commit
a9d1d80 then read one sense error in 150 mismatch samples of the split bench
(slow, sample 9).

Cause: the bit was not wrong but late. The split bench counts an error when
the latch has not reached half of VDDP (540 mV at slow) 300 ps after SAE
rises. In that sample both columns were split by 285 to 290 mV and both
latches moved the right way, but column 0 had reached only 519 mV (column 1
551 mV), as its run.log in the CI run shows. The smaller foot (0.8 um) and
SAE driver (4 um) set how fast the latch regenerates and are the likely
cause, although no run isolated them. The five samples at sf and fs run while
designing did not reach the slow corner.

Fix: the three cells were taken back to their sizes before the attempt. Ten
samples at slow, sample 9 among them, then gave no sense error and a worst
split of 190.1 mV (run rev_split_slow, schematic slice). The power row is back
at 305.7 uW on the extracted array (run pwr_power).
