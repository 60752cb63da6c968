==============================================
Faster word-line cut cost more than it saved
==============================================

In a read the low bitline still ends near 0.05 V, because the word line
falls 0.4 ns after DONE, about 0.3 ns after SAE. The cut was moved two stages
closer to DONE by making WLEN_N a NAND2 of done_n and a go signal (CLK_D and
CE_Q), in place of the NAND3 and two inverters of control_logic. The power
bench, on a copy of its typ deck with the resized sense amplifier and latch,
gave 276.7 uW against 274.3 uW without this change (read 2.43 against
2.40 pJ, write 3.08 against 3.06 pJ).

Cause: the NAND2 puts 15 um of gate on done_n, which also drives SAE, and a
series NMOS pair and a 5 um PMOS on WLEN_N. Its rise through that PMOS is
not much faster than through the old inverter, and the word-line path in
row_nor and wl_driver (0.18 ns from WLEN_N) is unchanged, so the bitline
charge saved is smaller than the charge of the larger gates.

Fix: none taken. control_logic keeps the NAND3 and two inverters with smaller
devices. The bitline swing of a read stays the largest single part of the
read energy that the column periphery cannot remove alone.
