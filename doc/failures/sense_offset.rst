===============================
Sense amplifier offset too high
===============================

The first sense amplifier, with a 1 um by 0.26 um input pair, showed 16.7 to
18 mV of offset sigma over 16 mismatch samples at typical, against the 15 mV
line.

Cause: input pair area too small for the kit's threshold mismatch.

Fix: input pair 2 um by 0.3 um, which gave 10.9 mV of offset sigma.
