===============================================
Half of the bitline split lost before the latch
===============================================

The split bench, printing the split at SN and SNB beside the split at the
bitlines, read a worst input split of 83.7 mV at sf against 162.4 mV at the
bitlines (30 samples, run me_split_base30, schematic slice).

Cause: the sense nodes follow the bitlines through two 0.6 um PMOS in
series, the WEN and the SAE isolation devices, into about 10 fF of latch and
output-latch gates. While the low bitline slews at about 1.3 mV/ps the sense
node lags it by about 70 mV, and SAE samples it while the lag is greatest.
Before SAE the input pair's foot also floated, so the pair tied SN to SNB.

Fix: three levers, each run at sf with 30 samples (schematic slice).

============================================= ===================== ============== =====================
Lever                                         Run                   Input split    Bitline split
============================================= ===================== ============== =====================
none                                          me_split_base30       83.7 mV        162.4 mV
isolation devices 1.2 um                      me_split_iso12        94.9 mV        155.8 mV
foot precharged by a 0.15 um PMOS             me_split_foot         83.2 mV        175.5 mV
both                                          me_split_foot_iso12   96.9 mV        169.0 mV
both, SAE driver PMOS 7 um (was 10 um)        me_split_sae7         100.7 mV       182.3 mV
both, SAE driver PMOS 5 um                    me_split_sae5         107.6 mV       204.3 mV
foot and 5 um driver, isolation 0.6 um        me_split_sae5_iso06   87.8 mV        203.0 mV
foot and 5 um driver, WEN isolation 0.6 um    me_split_wen06        101.9 mV       218.5 mV
============================================= ===================== ============== =====================

The wider isolation devices halve the resistance to the sense nodes, the
foot precharge keeps the pair off until SAE, and the smaller SAE driver lets
the sense nodes catch up with the bitlines before the isolation opens. Taken
together they cost 9.7 uW at typ (234.5 against 224.8 uW, run me_power_typ)
and 85 to 140 ps of read access (1.454 ns at typ and 2.345 ns at slow, runs
me_access_typ and me_access_slow, against 1.369 and 2.205 ns in the CI run of
commit f712399).

The pair was then shielded in the array and the word line ended sooner from
DONE (array layout note). On that array the split at the inputs grew to
203.5 mV at sf with the three levers (run mg_split), so the isolation devices
and the SAE driver went back to 0.6 um and 10 um, which gives a worst input
split of 175.5 mV over sf and slow (run mg_split_v1, 30 samples each). Only
the foot precharge is kept, because it also removes the path between SN and
SNB before SAE.
