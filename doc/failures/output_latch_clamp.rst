======================================
Output latch of 15 devices lost CLAMP
======================================

The output latch was cut from 26 devices to a pair of cross-coupled
inverters with two NMOS stacks, so that the whole-macro benches carry fewer
PSP devices. The first version had 15 devices: the two low-trip input
inverters, the pair (qi, qbi), a set stack of SAE and snb_low on qbi, a reset
stack of SAE and sn_low on qi, one NMOS on qi gated by CLAMP, and the Q
driver on qbi.

It read correctly and held Q through writes in a deck of the latch and one
sense amplifier alone (build/dl7_scratch, schematic, slow and sf). In the same
deck CLAMP was raised while SAE was high after a read of a 1. Q stayed at VDD
until SAE fell, at every corner tried.

Cause: an NMOS can only pull a node low. CLAMP pulled qi low while the set
stack pulled qbi low, both pull-ups lost, and Q follows qbi. CLAMP and SAE
are both high when RST_N is asserted in the high phase of a read, and may be
while VDDP ramps if DONE rises before the replica bitline is restored. The
26-device latch forced qbi high through its NAND3 and had no such state.

Fix: a 16th device, an NMOS gated by CLAMP on snb_low, holds the set stack
off. With qi held low, SAE, CLAMP and SN high and SNB low, qbi stays at VDD
at slow, fast, sf, fs and typ in an operating point of the same deck.

The decks of this note ran in build/dl7_scratch of a separate checkout,
which was removed after the latch was merged.
