=====================================
Crossing conditions
=====================================

1 Conditions
============

The five signed-off corners pair the slow process with low supply and high
temperature, and the fast process with high supply and low temperature. Each
block's shortest bench was also run once at the four crossings below, which
the specification's ranges of supply (1.08 to 1.32 V) and temperature (-40 to
85 C) allow. They are defined in benches/crossings.toml, which includes the
project's configuration and is never run by CI.

============ ======= ========= ======= =========== ===========================
Condition    Process VDD, VDDA Temp    res, cap    Purpose
============ ======= ========= ======= =========== ===========================
ss_cold      ss      1.08 V    -40 C   wcs         Slowest devices, cold
ff_hot_low   ff      1.08 V    85 C    bcs         Leakiest devices at the
                                                   lowest supply
ff_capwcs    ff      1.20 V    25 C    wcs         Fast devices into heavy
                                                   wires and MIM
ss_capbcs    ss      1.20 V    25 C    bcs         Slow devices into light
                                                   wires and MIM
============ ======= ========= ======= =========== ===========================

The res and cap corners reach the kit's cparasitic wire loads and the MIM
decap of the header. The capacitances of the extracted array are plain
capacitors from Magic's extraction and stay at their nominal values at every
condition, so in the access and wake benches only the periphery's estimated
loads move with the cap corner. The split bench keeps its column slice, with
loads taken from the extraction as kit capacitors, so its bitlines and replica bitline follow the cap corner in
full. The read SNM row is defined at 1.08 V, so snm ran at 1.08 V at the two
1.20 V conditions as well.

2 Benches
=========

Every run below was made from the project's root with ``signoff sim
benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ff_capwcs,ss_capbcs
-j 2 --out build/signoff/RUN`` (access with ``-j 1``), at seed 1, with
``--samples 5`` for the benches with mismatch. The bench decks were changing
while the runs were made, so each run's integration setting is given below as
the last ``.option`` line of its run.sp, which follows the configuration's
``method=gear reltol=1e-4``.

========================== ================================= ==================================
Run                        Bench                             Deck setting at the run
========================== ================================= ==================================
cross_snm                  snm, DC sweep of one bitcell      gear, reltol 1e-4
cross_snm30                snm, 30 samples at ff_hot_low     gear, reltol 1e-4
cross_write_margin         write_margin                      gear, reltol 1e-4
cross_split2               split, slice loads from the       gear, reltol 1e-4, rshunt 1e12
                           extraction
cross_access               access, power-up ramp with uic    gear, reltol 5e-4
cross_access2              access, from the operating point  trapezoidal, reltol 5e-4, KLU
cross_wake                 wake                              gear, reltol 3e-4
cross_wake_sscold_klu      wake at ss_cold only              gear, reltol 3e-4, KLU
========================== ================================= ==================================

CPU seconds are the 'Total analysis time' at the end of each run.log, summed
over the samples, on a machine shared with other runs.

3 Results
=========

Every figure below is from a transistor-level transient or DC run. The array of
access and wake is the extracted layout of layout/sram_array.tcl, and every
other block is schematic with estimated wire loads. Figures with samples give
the worst of the samples. Run folders are under build/signoff/ unless a path
is given.

============ ========== ========================================== ============================ ======
Bench        Condition  Figures                                    Run                          CPU s
============ ========== ========================================== ============================ ======
snm          ss_cold    read SNM 225.0 mV                          cross_snm                    1.4
snm          ff_hot_low read SNM 114.5 mV                          cross_snm                    1.6
snm          ff_hot_low read SNM 103.7 mV, 30 samples              cross_snm30                  5.6
snm          ff_capwcs  read SNM 143.7 mV                          cross_snm                    1.2
snm          ss_capbcs  read SNM 208.7 mV                          cross_snm                    1.1
write_margin ss_cold    0 failed writes, written node 98.5 %,      cross_write_margin           8.0
                        high side 1037 mV, write 177 ps
write_margin ff_hot_low 0 failed writes, written node 98.0 %,      cross_write_margin           6.1
                        high side 1020 mV, write 99 ps
write_margin ff_capwcs  0 failed writes, written node 98.1 %,      cross_write_margin           5.8
                        high side 1140 mV, write 82 ps
write_margin ss_capbcs  0 failed writes, written node 98.2 %,      cross_write_margin           6.1
                        high side 1140 mV, write 136 ps
split        ss_cold    split 191.2 mV, 0 sense errors           cross_split2                 37.6
split        ff_hot_low split 217.4 mV, 0 sense errors           cross_split2                 30.5
split        ff_capwcs  split 224.8 mV, 0 sense errors           cross_split2                 35.6
split        ss_capbcs  split 237.6 mV, 0 sense errors           cross_split2                 34.4
access       ss_cold    2.002 ns, 0 errors, VDDP drop 2.73 %       cross_access                 284.9
access       ff_hot_low 1.315 ns, 0 errors, VDDP drop 4.44 %       cross_access                 249.6
access       ff_capwcs  1.042 ns, 0 errors, VDDP drop 4.12 %       cross_access                 292.8
access       ss_capbcs  stopped at 4.39 ns, timestep too small     cross_access                 88.9
                        on vdd (4.3)
access       ss_cold    2.010 ns, 0 errors, VDDP drop 2.75 %       cross_access2                192.4
access       ff_hot_low 1.313 ns, 0 errors, VDDP drop 4.47 %       cross_access2                151.6
access       ff_capwcs  1.043 ns, 0 errors, VDDP drop 4.15 %       cross_access2                151.8
access       ss_capbcs  1.563 ns, 0 errors, VDDP drop 3.51 %       cross_access2                195.4
wake         ss_cold    no operating point, stopped at 30 minutes  cross_wake
wake         ss_cold    no operating point, transient fallback     cross_wake_sscold_klu        408.1
                        failed
wake         ss_cold    31.73 ns, 0 errors, VDDP at wake 29.4 mV   build/cross/wake_sscold      140.1
                        with a 1e12 ohm node shunt (4.1)           _rshunt12_klu
wake         ff_hot_low 31.05 ns, 0 errors, VDDP at wake 4.3 mV    cross_wake                   230.1
wake         ff_capwcs  30.79 ns, 0 errors, VDDP at wake 3.1 mV    cross_wake                   222.3
wake         ss_capbcs  31.28 ns, 0 errors, VDDP at wake 20.4 mV   cross_wake                   219.5
============ ========== ========================================== ============================ ======

Every access run also gave 0 mV of bitline droop and no Q bit moved while the
inverse of Q was written. Every wake run that finished kept Q low from the wake
request to the first read and had VDDP at 98.3 % or more of VDD when CLAMP fell.
Every row of the specification and every project row that these benches
carry is met at every condition, the wake rows at ss_cold only with the node
shunt of 4.1.

4 Findings
==========

4.1 Wake at ss_cold
-------------------

The wake bench starts from the operating point of the sleeping macro. At
ss_cold that operating point was not found. With the sparse solver gmin
stepping was still running when signoff stopped the run at 30 minutes, and
with KLU every stepping method and the transient fallback failed. At ss and
-40 C the off currents fall to the order of 1e-19 A, so the nodes of the
collapsed periphery and the inner nodes of kit gates whose series devices are
all off have almost no conductance, and the matrix is singular in double
precision (ngspice named inner nodes of the sequencer's gates). The
operating-point guesses that the sleep benches now include (simulation time,
section 4) do not change this. With them dynamic and true gmin stepping,
source stepping and the transient fallback all failed again, in 432.6 CPU s
(run s10_cross_wake_sscold).

The run was repeated on a copy of the run.sp of cross_wake_sscold_klu with
``.option rshunt=1e12`` added after the deck's own option line, by ``ngspice
-b run.sp`` in build/cross/wake_sscold_rshunt12_klu. The operating point then
converged, and the macro woke in 31.73 ns with no wrong bit. The same line in a
copy of the cross_wake run, with the sparse solver, gave the same figures
(build/cross/wake_sscold_rshunt, 725.4 CPU s). Copies with 1e13
and 1e15 ohm found no operating point (build/cross/wake_sscold_rshunt13 and
_rshunt15).

The shunt moves the settled VDDP, because VDDP is held by currents of a few
tens of femtoamperes at cold. At sf, the only signed-off corner at -40 C, the
same shunt lowered VDDP at the wake request from 32.0 to 15.5 mV and left the
wake-up time at 31.319 ns (build/signoff/cross_wake_sf_ref and
build/cross/wake_sf_rshunt, 123.7 and 120.3 CPU s). The 29.4 mV at ss_cold is
therefore a low estimate of the VDDP row, not a measurement, while the wake-up
time and the read after the wake hold.

4.2 Read SNM at ff_hot_low
--------------------------

The worst of 30 samples at ff, 1.08 V and 85 C gave 103.7 mV of read SNM,
against 117 mV at fs, the lowest of the five corners in the CI run of commit
b129cec. The row is met here with 3.7 mV to spare, and this crossing, not fs,
is the bitcell's worst case for the row among the conditions run.

4.3 Access at ss_capbcs with the power-up ramp
----------------------------------------------

The access deck that powered both rails up from 0 V over the first nanosecond
with uic stopped at ss_capbcs with 'timestep too small' on node vdd at
4.39 ns. The deck now starts from the operating point with both rails at
their value, and in that form it ran at all four conditions.

4.4 Not run
-----------

The checkerboard, retention, leakage, power, pd_entry, wake_reset and
reset_asleep benches were not run at the crossings. The cap corner does not
reach the extracted array (section 1), so the passive crossings of access and
wake test the periphery's loads only.

5 Read SNM with the pull-down of 0.35 um
========================================

The bitcell pull-down went from 0.4 to 0.35 um for power-down leakage (bitcell
sizing note). The read SNM was run again at ff_hot_low over 30 samples with
the new cell (``signoff sim benches/crossings.toml snm --corner ff_hot_low
-j 4 --out build/signoff/cross13_snm``, schematic bitcell, 18.0 CPU s). The
worst sample, sample 24, gives 92.9 mV against the row's 100 mV, and the 30
samples range from 92.9 to 130.1 mV with a sigma of 9.2 mV. One sample of 30
is below the limit. The same crossing gave 103.7 mV with the pull-down of
0.4 um (run cross_snm30). At the five signed-off corners the row is met, with
106.0 mV worst at fs. This crossing therefore stands open on the pending list.
The other benches of the crossings were not run again on the changed design.

5.1 Levers
----------

Each lever below was run at ff_hot_low over the same 30 samples (``signoff
sim benches/crossings.toml snm --corner ff_hot_low --samples 30``, schematic
bitcell), with the replica and dummy cells changed alike. The leakage column
is pd_leakage from the leakage bench at fast, 85 C on the extracted array
with the lever drawn, against 378.77 nA (array 256.56 nA) for the cell as it
is (run bl5_leak_fast). The limit is 384 nA.

==========================  ===============  ==========================  ====================
Lever                       Worst SNM (mV)   pd_leakage, array (nA)      Runs
==========================  ===============  ==========================  ====================
None                        92.91            378.77, 256.56              bl2_snm_base,
                                                                         bl5_leak_fast
Access L 0.15 um            100.25           395.41, 273.19              bl2_snm_acc15,
                                                                         bl2_leak_acc15
Access L 0.16 um            103.50           not run                     bl2_snm_acc16
Access L 0.17 um            106.76           not run                     bl2_snm_acc17
Access L 0.18 um            110.07           not run                     bl2_snm_acc18
Pull-up L 0.40 um           100.63           388.00, 265.78              bl2_snm_pu40,
                                                                         bl2_leak_pu40
Access 0.15, pull-up 0.40   107.87           not run                     bl2_snm_acc15_pu40
==========================  ===============  ==========================  ====================

Every lever that reaches 100 mV costs more than the 5 nA that the leakage
row left in these runs, which had CLK running with the input pins low, and
more than the 1.2 nA that it leaves over every CLK and pin level (382.8 nA
with CLK held high and the pins high, run lk_fix2). A longer access device
is the dearer one, because the NMOS off-current of this kit rises with
channel length, and in sleep the cells that store a 1 leak through the
access device into a bitline near VSS. A single cell at ff, 1.32 V, 85 C
with its bitlines at VSS drew 1.34, 1.53 and 1.83 nA with access lengths of
0.13, 0.15 and 0.17 um (a scratch operating point, not a project bench). The crossing therefore stays open with the cell
as it is.

