=======================================
Read SNM below 100 mV at fs with 0.3 um
=======================================

With a 0.3 um pull-down the worst of 30 mismatch samples of benches/snm.sp
gave 95 mV of read SNM at fs, 1.08 V, 85 C (schematic).

Cause: narrow NMOS devices lose current to the narrow-width effect, so the
0.3 um pull-down was only 1.42 times the access device at typical instead of
the 1.8 planned.

Fix: pull-down widened to 0.4 um (1.86 times the access current). The same
30 samples then gave 117 mV worst at fs.
