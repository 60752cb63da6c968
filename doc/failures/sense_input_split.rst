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
the sense nodes catch up with the bitlines before the isolation opens. All
three are kept. The SAE isolation and the WEN isolation are in series, so
both are widened. The sense amplifier now draws more in each access, and the
power bench reads 234.5 uW at typ against 224.8 uW before (run me_power_typ,
extracted array). The later and slower SAE also lengthens the read access at
slow from 2.205 to 2.345 ns and at typ from 1.369 to 1.454 ns (runs
me_access_slow and me_access_typ against the CI run of commit f712399). A 4 um SAE driver once resolved late at slow (the failure
note on the sense amplifier shrink), so 5 um is the smallest taken.
