=========================
Periphery header sizing
=========================

1 Design
========

The periphery rail VDDP is fed from VDD through one PMOS header of 68 um width
and 0.5 um length in 34 fingers. Eight MIM capacitors of 25 um by 25 um
(0.94 pF each, 7.5 pF in all) decouple VDDP. The header gate is driven from
SLEEP by two inverters on VDD. The pull-down of the second inverter turns the
header on once SLEEP falls, and the ramp of VDDP is set mostly by the header
current into the decap and the periphery.

The q_clamp cell holds each Q output low while SLEEP is high. Its NMOS
(0.15 um by 0.13 um) only has to hold a node that the output latch has already
reset at the previous edge, against the leakage of a driver whose rail has
collapsed. It is no wider, because SLEEP holds its gate at VDD asleep and its
gate current counts against the power-down leakage (failure note on the
leakage with CLK held).

2 Devices
=========

The header leaf contains the devices below.

======= ================ =========== ==========================================
Device  Type             W / L (um)  Role
======= ================ =========== ==========================================
M1      pmos             0.3 / 0.5   SLEEP inverter, off asleep
M2      nmos             0.3 / 0.2   SLEEP inverter
M3      pmos             0.3 / 0.2   Gate pull-up, turns the header off
M4      nmos             0.6 / 0.13  Gate pull-down, turns the header on
M5      pmos, 34 fingers 68 / 0.5    Header
C1-C8   cap_cmim         25 x 25     VDDP decoupling
======= ================ =========== ==========================================

3 Sizing
========

Three figures bound the header. Its channel leakage at fast, 1.32 V and 85 C
counts against the power-down limit. The drop of VDDP while the bitlines are
restored after a write must stay below 5 % at every corner, and it is worst at
fast, where the precharge restores the bitlines fastest. VDDP must reach 95 % of
VDD within one period of SLEEP falling, which is worst at slow.

The restore lasts less than a nanosecond, so its charge comes mostly from the
capacitance on VDDP, and the decap sets the drop. The wake-up ramp charges the
same capacitance through the header in saturation, so more decap needs more
header width, and the width sets the leakage. At the same wake-up time a 0.5 um
channel leaks about half as much as a 0.3 um one. A 0.8 um or 1.0 um channel
gave no further gain, and two stacked devices of twice the width leaked as much
as one. These comparisons come from a header leaf with 2 pF of periphery and 16
restored bitlines of 25 fF, run while sizing and not kept in the project.

The first cut (64 um by 0.3 um, 1.9 pF of MIM) dropped 6.5 % at fast and leaked
30 nA. The NMOS gate pull-down is kept at the minimum length, because the
NMOS off-current of this kit grows with channel length and the device is off
while asleep.

The header was then narrowed from 80 um in 40 fingers to 68 um in 34 fingers
with the same decap, and the off devices of its driver were made smaller (M1
0.3 um by 0.5 um, M4 0.6 um wide). The steps are given below, each with the
access bench at fast, the wake bench at slow and the leakage bench at fast.

====================== ========= ============ ============= ========== ==================================
Header and driver      Drop      Ramp (slow)  VDDP at CLAMP Channel    Runs
====================== ========= ============ ============= ========== ==================================
80 um, M4 1.0 um       4.84 %    8.06 ns      97.1 %        21.9 nA    pdn_access, pdn_wake_slow_ref,
                                                                       lk_base
72 um, M4 1.0 um       4.63 %    8.71 ns      97.0 %        19.7 nA    lk_access_fast, lk_wake_slow,
                                                                       lk_all
68 um, M4 0.6 um       4.78 %    9.80 ns      96.6 %        18.6 nA    lk_access_fast2, lk_wake_slow3,
                                                                       lk_final2
====================== ========= ============ ============= ========== ==================================

The 80 um figures of drop and ramp are those of the earlier runs named, which
were not repeated here. The ramp at slow now ends
0.2 ns inside the period, so the header cannot be narrowed further, or its
gate driven more weakly, without more drive or less decap, and the drop at
fast leaves no room for less decap. The wake-up stays at 31.8 ns at slow.

4 Results
=========

The figures below come from whole-macro runs of the schematic netlists, each
named by its signoff output folder under build/signoff.

=================================== ======== =========== ======== ====================
Figure                              Corner   Value       Limit    Run
=================================== ======== =========== ======== ====================
VDDP drop, restore after a write    fast     4.78 %      5 %      lk_access_fast2
VDDP ramp, SLEEP fall to 95 %       slow     9.80 ns     10 ns    lk_wake_slow3
VDDP when CLAMP falls               slow     96.6 %      95 %     lk_wake_slow3
Wake-up                             slow     31.8 ns     40 ns    lk_wake_slow3
Header channel, VDDP collapsed      fast 85  18.6 nA              lk_final2
VDDP asleep                         fast 85  3.5 mV               lk_final2
=================================== ======== =========== ======== ====================

The header leaf alone, in the kit cell leakage run (``make cell-leakage``), draws
19.8 nA through its channel with VDDP held at 0 V and 1.2 nA in its gate driver.
Awake it draws 19.0 nA from VDD against 22.0 nA at 80 um and 13.2 nA for the
first cut, about in the ratio of the gate areas (34, 40 and 19 um2), so it is
taken to be gate current of the header. It counts only against the power of the
awake macro.

The access bench also reports the lowest VDDP anywhere in its run, 9.45 % below
VDD at fast, 0.9 ns after a read edge. That dip comes from the clock buffer,
the input flip-flops and the decoder switching together and is not a restore,
so no row reads it. The MIM capacitors can be placed over the periphery, since
they sit between the top metal layers.
