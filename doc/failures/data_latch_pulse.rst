==================================
Pulsed data latches lost the write
==================================

Three pulse circuits were tried in place of the low-phase enable of the data
latches, so that D_Q would change in the high phase after the edge of a write,
as it did from the flip-flops. Each was run on the access bench at slow and
fast and on the power bench at typ, with the extracted array.

================================================ ================ ============ ========
Pulse                                            Wrong bits,      Power at     Runs
                                                 slow and fast    typ (uW)
================================================ ================ ============ ========
AND2 of CLKP and WE, dlygate4sd2, NOR2B_2        48 and 48        219.7        3
NAND2, dlygate4sd3, NOR2B_1, BUF_4               64 and 0         271.5        4
NAND3 of CLKP, WE and WLEN_N, INV_4              64 and 0         266.4        5
================================================ ================ ============ ========

The runs are pw_access_slowN, pw_access_fastN and pw_powerN. The power bench
never reads back the rows that it writes, so its figure for the first pulse,
whose writes all failed, has no meaning.

Cause: the first pulse was shorter than the NOR's rise into about 50 fF of
latch enables and wire, and the enables reached only 0.41 V at typical in a
test of the pulse alone (build/pw_exp/pulse). The other two pulses wrote at
fast but ended too late at slow. Their enables fell near 1 ns after CLK, when
the bench changes D for the next cycle, so the latches took the word of the
next write and the rows held the wrong words. A pulse short enough for that
hold would not reach full swing at slow in the same test. Both also drew more
power than the low-phase enable (252.1 uW, run pw_power), for reasons that no
run isolated.

Fix: none kept. The latches open in the low phase through a NOR4 with a
delayed WEN (failure note on the data latches and the restore dip).
