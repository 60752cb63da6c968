==============================================
Bitlines fall before the word line after a write
==============================================

On a read that follows a write, both bitlines of the columns whose data input
changed fell 69 to 89 mV between the clock edge and the word line (access
bench, schematic, every corner). The split this leaves is 7 to 20 mV, so no
read failed, but the droop row of 50 mV is missed.

Cause: each write driver stack has its data-gated NMOS at the bitline and the
WEN-gated NMOS at VSS. The write leaves the stack node between them low, and
when the data flip-flop changes after the next edge, the data device connects
that node (2 um of junction) to the floating bitline. On the other side the
data device stays on through the precharge and charges its node from the
bitline after the precharge turns off.

Fix: not made yet. The WEN-gated device belongs at the bitline, so that the
stack node reaches the bitline only while the write is enabled. The row stays
on the pending list until the change is run at every corner.
