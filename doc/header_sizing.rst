=========================
Periphery header sizing
=========================

1 Design
========

The periphery rail VDDP is fed from VDD through one PMOS header of 64 um width
and 0.3 um length in 32 fingers. Two MIM capacitors of 25 um by 25 um
(0.94 pF each, 1.88 pF in all) decouple VDDP. The header gate is driven from
SLEEP by two inverters on VDD. The second inverter has a weak, long pull-down,
so the gate falls slowly on wake-up and VDDP ramps over a few nanoseconds
instead of drawing its charge in one step.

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
M4      nmos             0.3 / 0.25  Weak gate pull-down, sets the VDDP ramp
M5      pmos, 32 fingers 64 / 0.3    Header
C1, C2  cap_cmim         25 x 25     VDDP decoupling
======= ================ =========== ==========================================

3 Sizing
========

The width is bounded by the voltage drop at slow (ss, 1.08 V, 85 C) and by the
off-current at fast (ff, 1.32 V, 85 C). The channel length is chosen for the
best ratio of on-current at a 54 mV drop (5 % of 1.08 V) to off-current at full
drain voltage. The on-current was simulated for W = 1 um at slow, and the
off-currents are the kit measurements at fast and 85 C.

========= ================ ================ ===============
L (um)    Ion at 54 mV     Ioff             Ion / Ioff
========= ================ ================ ===============
0.13      18.8 uA          4.26 nA          4.4 uA/nA
0.15      16.4 uA          2.23 nA          7.3 uA/nA
0.20      12.7 uA          1.01 nA          12.6 uA/nA
0.30      9.0 uA           0.55 nA          16.4 uA/nA
========= ================ ================ ===============

At 0.3 um the leakage line of 40 nA allows 72 um, which carries 0.65 mA at
the 5 % drop. 64 um was taken to keep margin on the leakage. The restore of a
write draws its charge in less than a nanosecond, faster than the header can
respond, so part of it comes from the VDDP capacitance. The decap was added
until the drop at slow was below 5 %.

4 Results
=========

The figures below come from transistor runs of the header leaf with kit cells
driving SLEEP through a 0.5 ohm supply resistance. The drop load is either 16
bitlines of 25 fF at 0 V restored through 0.6 um precharge PMOS, or an NMOS
sink drawing 0.49 mA for 2 ns. VDDP also carries 2 pF of periphery gates and
wells in every run.

=================================== ======== ==================== ============
Figure                              Corner   Value                Limit
=================================== ======== ==================== ============
VDDP drop, bitline restore          slow     4.64 % (50 mV)       5 %
VDDP drop, 0.49 mA for 2 ns         slow     4.45 % (48 mV)       5 %
VDDP drop, bitline restore, no MIM  slow     5.89 %               5 %
Header current, VDDP at 0 V         fast 85  30.1 nA              40 nA
Header gate driver, asleep          fast 85  3.3 nA
=================================== ======== ==================== ============

Wake-up was simulated from VDDP and every bitline at 0 V, with 2 pF of
periphery, 32 bitlines of 25 fF behind their precharge devices and the decap.
The time runs from SLEEP falling through 50 % to VDDP reaching 95 % of VDD,
and must stay below one clock period (10 ns).

========= ========== ============== ===================
Corner    VDDP 95 %  Bitline 95 %   Peak supply current
========= ========== ============== ===================
typ       5.50 ns    5.59 ns        3.0 mA
slow      7.49 ns    7.65 ns        1.9 mA
fast      4.30 ns    4.35 ns        4.6 mA
sf        6.00 ns    6.10 ns        2.7 mA
fs        6.68 ns    6.82 ns        2.1 mA
========= ========== ============== ===================

The load assumed for wake-up is 32 bitlines of 25 fF (0.8 pF) and 2 pF of
periphery, which is an estimate until the periphery is netlisted. The MIM
capacitors can be placed over the periphery, since they sit between the top
metal layers.
