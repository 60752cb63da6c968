=========================
Periphery header sizing
=========================

1 Design
========

The periphery rail VDDP is fed from VDD through one PMOS header of 80 um width
and 0.5 um length in 40 fingers. Eight MIM capacitors of 25 um by 25 um
(0.94 pF each, 7.5 pF in all) decouple VDDP. The header gate is driven from
SLEEP by two inverters on VDD. The pull-down of the second inverter turns the
header fully on within about a nanosecond of SLEEP falling, so the ramp of VDDP
is set by the header current into the decap and the periphery.

The q_clamp cell holds each Q output low while SLEEP is high. Its NMOS
(0.5 um by 0.13 um) only has to hold a node that the output latch has already
reset at the previous edge, against the leakage of a driver whose rail has
collapsed.

2 Devices
=========

The header leaf contains the devices below.

======= ================ =========== ==========================================
Device  Type             W / L (um)  Role
======= ================ =========== ==========================================
M1, M2  pmos, nmos       0.3 / 0.2   SLEEP inverter
M3      pmos             0.3 / 0.2   Gate pull-up, turns the header off
M4      nmos             1.0 / 0.13  Gate pull-down, turns the header on
M5      pmos, 40 fingers 80 / 0.5    Header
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

4 Results
=========

The figures below come from whole-macro runs of the schematic netlists, each
named by its signoff output folder under build/signoff.

=================================== ======== =========== ======== ====================
Figure                              Corner   Value       Limit    Run
=================================== ======== =========== ======== ====================
VDDP drop, restore after a write    fast     4.84 %      5 %      pdn_access
VDDP ramp, SLEEP fall to 95 %       slow     8.06 ns     10 ns    pdn_wake_slow_ref
VDDP when CLAMP falls               slow     97.1 %      95 %     pdn_wake_slow_ref
Header channel, VDDP collapsed      fast 85  21.9 nA              pdn_leak_ref
VDDP asleep                         fast 85  7.8 mV               pdn_leak_ref
=================================== ======== =========== ======== ====================

The header leaf alone, in the kit cell leakage run (``make cell_leakage``), draws
23.3 nA through its channel with VDDP held at 0 V and 2.4 nA in its gate driver.
Awake it draws 22.0 nA from VDD against 13.2 nA for the first cut, about in
the ratio of the gate areas (40 and 19 um2), so it is taken to be gate current of
the header. It counts only against the power of the awake macro.

The access bench also reports the lowest VDDP anywhere in its run, 9.45 % below
VDD at fast, 0.9 ns after a read edge. That dip comes from the clock buffer,
the input flip-flops and the decoder switching together and is not a restore,
so no row reads it. The MIM capacitors can be placed over the periphery, since
they sit between the top metal layers.
