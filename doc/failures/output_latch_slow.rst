=========================
Output latch too slow
=========================

The first output latch took well over the 0.35 ns budget from SAE to Q at
slow.

Cause: weak input inverters and a three-input NAND in the set path.

Fix: stronger input inverters with a low trip point, the set gate cut to a
NAND2 (CLAMP still forces Q low through the NAND3 on the other latch node),
latch and Q driver upsized. SAE to Q is now 0.55 ns at slow, still over its
budget line and inside the access limit.
