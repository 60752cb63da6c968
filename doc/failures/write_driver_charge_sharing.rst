================================================
Bitlines fall before the word line after a write
================================================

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

Fix: the write driver now drives each bitline from one device, an NMOS to
VSS and a PMOS to VDDP, whose gates are decoded from WEN and D by NAND gates
and inverters. With WEN low every driver device is off whatever D does, so a
data change reaches no bitline, and in a write the high side is held at
VDDP. The access bench then gave no fall at all between the edge and the word
line at any corner (the bitlines still rise 14 to 17 mV as the restore ends),
in the CI run recorded in the simulation time note.

Later change: once the data registers became latches that open only in the
low phase before a write, the data inputs of the write drivers no longer
change after an edge, so stacks came back with the order turned round. Each
bitline now has an NMOS gated by WEN at the bitline over an NMOS gated by the
data at VSS (six devices a column against 18). In a read the bitline sees
only the off WEN device, and no bitline fell between the edge and the word
line at slow or fast (runs c7_wd_access_slow and c7_wd_access_fast, extracted
array). In a write the side whose data device is off takes the charge of its
stack node as WEN rises, and its lowest level is 0.988 V at fs against
1.025 V with the PMOS (run c7_wd_wm).
