=====================================
Data latches deepened the restore dip
=====================================

The first data latches opened through a NOR3 of CLKP, WEN and the inverse of
WE, so that they became transparent in the low phase before a write, as soon as
WEN fell. The access bench then gave a VDDP drop of 5.58 % at fast against the
project row's 5 % (run pw_access_fast, extracted array). The worst window was
the low phase of the first write of a back-to-back pair, where VDDP fell to
1.246 V.

Cause: in a write followed by a write, the 16 latches flip in the low phase of
the first write. The slow rise of the NOR3 into the 16 latch enables made them
flip about 1.3 ns after CLK fell, while VDDP was still at the bottom of the
bitline restore (1.273 V). The restore and the latch outputs, each with its
D_Q wire and write driver input, drew on the VDDP capacitance together. A
slower PRE_N fall (MNP5 of 1.2 um) left the dip unchanged (1.246 V, copy of
the fast deck in build/pw_exp/acc_fast_vA), so the restore's charge, not its
rate, sets it.

Delaying WEN by three sg13g2_dlygate4sd3_1 into an sg13g2_nor4_2 with WEN
itself moved the flip 0.6 ns later and gave a drop of 4.64 % at fast (run
pw_access_fast2). The delay cells switch slowly in every write, and the power
bench rose from 252.1 to 258.8 uW (runs pw_power and pw_power2). Short pulses
after the edge, which would have kept D_Q out of the low phase, lost writes at
slow (failure note on the pulsed data latches).

Fix: two sg13g2_dlygate4sd3_1 into the sg13g2_nor4_2. The drop is 4.74 % at
fast and 3.55 % at slow, with no wrong bit after back-to-back writes (runs
pw_access_fast7 and pw_access_slow_s1), and the power bench gives 253.9 uW
(run pw_power7). An sg13g2_nor4_1 in its place gave 255.2 uW (run pw_power6)
and stopped at slow with 'timestep too small' on VDD (run pw_access_slow6).
