=================
Simulation time
=================

1 Settings by bench
===================

Each bench carries its own ``.option`` line, which takes effect over the
configuration's ``method=gear reltol=1e-4``. Every whole-macro bench and the
split bench solve with KLU, which ngspice 45 offers but does not use unless
asked. The one bench run with and without it gave the same figure, in half
the time (section 3). The benches use the settings below.

=================== ================= ==================== ====================
Bench               Start             Integration          Largest step
=================== ================= ==================== ====================
checkerboard        awake OP          trap, reltol 5e-4    0.5 ns
checkerboard_inv.   awake OP          trap, reltol 5e-4    0.5 ns
access              awake OP          trap, reltol 5e-4    0.5 ns
power               awake OP          trap, reltol 5e-4    0.5 ns
split               OP                gear, reltol 1e-4    100 ps
wake, pd_entry      sleep OP          gear, reltol 3e-4    0.5 ns
retention           sleep OP          gear, reltol 3e-4    0.5 ns
wake_reset          sleep OP          gear, reltol 3e-4    0.5 ns
reset_asleep        sleep OP          gear, reltol 3e-4    0.5 ns
leakage             sleep OP          gear, reltol 1e-4    0.5 ns
snm, write_margin   own               gear, reltol 1e-4    own
=================== ================= ==================== ====================

The awake benches start from an operating point with both rails at their
value, every storage node set by .ic and RST_N low until 3 ns, so the .tran
takes no uic. Edge 0 then acts as edge m+1 and edge 1 takes the first access.
With the extracted array and KLU the operating point converges through
dynamic gmin stepping in 316 iterations and 56 CPU s at typ, and it converged
at every corner in the runs below, where it had stalled before (failure note
on the awake operating point). The earlier power-up from 0 V stopped
trapezoidal integration on node vdd at fast at 0.57 ns, and at 0.48 ns with
damping (xmu 0.3), and it is no longer used.

2 Shorter sequences
===================

The stimulus generators were changed so that no bench spends cycles that its
checks do not need. Each check is kept, with the changes below.

============== ======== ======== =================================================
Bench          Before   Now      Change
============== ======== ======== =================================================
checkerboard   355 ns   335 ns   First access on edge 1 instead of edge 3
access         105 ns   85 ns    Same
power          215 ns   195 ns   Same
pd_entry       146 ns   106 ns   Writes on edges 1 and 2, asleep for three periods
                                 instead of four, nodes compared two edges after
                                 m+1 instead of four
retention      225 ns   205 ns   VDDA restored from 5 to 10 ns, wake request after
                                 edge 1, all 16 rows read as before
wake_reset     255 ns   96 ns    Rows 5 and 6 read, then all 256 storage nodes
                                 compared, in place of reading all 16 rows
============== ======== ======== =================================================

The wake_reset figure is now the sum of the read errors and the storage node
errors. Row 5 must keep the all-ones word that the refused writes tried to
clear, and row 6 must hold the accepted word, and both are read through the
periphery after the wake. The other 14 rows are compared at their storage
nodes, which checks every cell directly.

3 Comparisons on the extracted array
====================================

Each setting was compared with gear at reltol 1e-4 at the bench's worst
corner, with ``signoff sim CONFIG BENCH --corner CORNER -j 1 --out
build/signoff/RUN``. The reference and test decks of one pair differ only in
their ``.option`` line. The reference decks live in build/cpu/decks and are
run through build/cpu/cpu.toml, which includes the project's configuration.
CPU seconds are the 'Total elapsed time' at the end of each run.log, on a
machine shared with up to twelve other ngspice runs. Two runs of one pair
always share a circuit. The control logic, sense amplifier and output latch
were resized while these runs were made (commit a9d1d80), after the access,
checkerboard sf and reset_asleep pairs and before the others, and the split
pair predates the resized SAE and WEN loads of its slice. All figures are
from the extracted array with the other blocks as schematics. The KLU run of
reset_asleep and the short trials named below were made by hand with
ngspice on copies of signoff's run.sp in build/cpu/hand.

============= ====== ==================== ============================== ====== ====================
Bench         Corner Settings             Figures                        CPU s  Run
============= ====== ==================== ============================== ====== ====================
access        slow   gear 1e-4, SPARSE    2.0403 ns, VDDP drop 3.3656 %  1090   cpu_acc_slow_g1
access        slow   gear 5e-4, KLU       2.0667 ns (+1.30 %), 3.3239 %  245    cpu_acc_slow_g5
                                          (-1.24 %)
access        slow   trap 5e-4, KLU       2.0624 ns (+1.08 %), 3.3705 %  194    cpu_acc_slow_t5
                                          (+0.15 %)
checkerboard  sf     gear 1e-4, KLU       0 wrong bits                   1472   cpu_cb_sf_g1
checkerboard  sf     trap 1e-3, KLU       0 wrong bits                   525    cpu_cb_sf_t1
checkerboard  sf     trap 1e-3, trtol 20  stopped at 60.7 ns on vdd      201
checkerboard  fs     trap 1e-3, KLU       inverse pass stopped at        328    cpu_cbi_fs_t1
                                          206.4 ns on vdd
checkerboard  fs     trap 5e-4, KLU       inverse pass, 0 wrong bits     580    cpu_cbi_fs_t5
checkerboard  fs     gear 5e-4, KLU       inverse pass, 0 wrong bits     777    cpu_cbi_fs_g5
power         typ    gear 1e-4, KLU       262.58 uW                      798    cpu_pow_typ_g1
power         typ    trap 5e-4, KLU       267.21 uW (+1.76 %)            397    cpu_pow_typ_t5b
split         sf     gear 1e-4, SPARSE,   29 samples, 272.9 mV smallest, 449    cpu_split_sf_old
                     10 ps largest step   sample 30 failed
split         sf     gear 1e-4, KLU,      30 samples, 273.5 mV smallest, 248    cpu_split_sf_new
                     100 ps largest step  0 sense errors, each within
                                          0.22 %
reset_asleep  typ    gear 3e-4, SPARSE    9.94609 ns                     283    cpu_ra_typ_g3
reset_asleep  typ    gear 3e-4, KLU       9.94609 ns                     135    build/cpu/hand
============= ====== ==================== ============================== ====== ====================

Gear at 5e-4, the setting of the awake benches until now, moved the VDDP drop
by 1.24 % to the optimistic side, so it would have failed the rule for the
access bench. Trapezoidal integration at 5e-4 keeps both access figures
within the rule (the access 1.08 % longer, the drop 0.15 % larger) at 18 % of
the reference's time. The power bench at trap 5e-4 reads 1.76 % more power,
on the pessimistic side of the 250 uW limit.

The checkerboard at trap 1e-3 counted the same wrong bits as gear at 1e-4,
but its inverse pass at fs stopped on node vdd (failure note on looser
trapezoidal settings), so both passes run at trap 5e-4, which costs about
25 % more (section 4). The folder of the run at trtol 20 was removed, so that row names no
run.

The split deck's largest step was the 10 ps output step, because ngspice caps
the step at the output step when no maximum is given. At 100 ps and with KLU
the 30 samples at sf run in 55 % of the time. Sample 30 at sf no longer finds
its operating point with SPARSE 1.3 on the slice of that time (failure note on the
split bench and the old solver), so this change is needed as well as cheaper.

The sleep benches keep the integration settings chosen on the schematic
array (section 5), and only KLU was added. That pair at reset_asleep gave
the same figure to six digits. The other sleep benches were not run in pairs
with and without KLU. Trapezoidal integration with xmu 0.2 stopped
at the header turn-on of reset_asleep at 18.2 ns, as it did without damping.
An attempt to change the method between a stop and a resume of one .tran
left the method unchanged, and the .meas lines ran at the stop and failed.

4 Expected CPU of the whole CI
==============================

The table below is this measurement, not a CI run. Each row is the number of
runs in a whole ``signoff run`` of both configurations times the CPU seconds
of one run, taken from the runs named. Where several corners were run, the
largest run is used.

======================= ==== ============ ========= ==============================
Bench                   Runs s a run      CPU min   From
======================= ==== ============ ========= ==============================
checkerboard            5    664          55.3      cpu_cb_*_t5 (slow)
checkerboard_inverse    5    678          56.5      cpu_cbi_*_t5 (sf)
access                  5    241          20.1      cpu_acc_*_t5 (fs)
power                   1    397          6.6       cpu_pow_typ_t5b
split                   150  8.3          20.6      cpu_split_sf_new
snm                     150  0.3          0.8       CI run of b129cec
write_margin            150  1.2          3.1       CI run of b129cec
wake                    5    139          11.6      cpu_wake_slow_k
pd_entry                5    187          15.6      cpu_pde_fast_new
retention               5    544          45.3      cpu_ret_typ_new
wake_reset              1    234          3.9       cpu_wr_typ_new
reset_asleep            1    155          2.6       cpu_ra_typ_k
leakage                 1    221          3.7       cpu_lk_fast_k
sram_array.toml         3    41           2.0       build/signoff/sram_array
Total                                     247.8
======================= ==== ============ ========= ==============================

The expected total is 247.8 CPU minutes against the budget of 160, so the
budget is missed by about 88 minutes. The longest run is an inverse pass at
sf at 11.3 minutes, within the 20-minute limit, and the retention run at
typ now finishes in 9.1 minutes. Against the CI run of commit b129cec
(section 6) the saving is about 60 minutes, although the extracted array made
each run dearer. The gear, reltol 5e-4 checkerboard pass from the old
power-up took 1030 s at typ on the extracted array (run cpu_cb_typ_g5), where
the CI run took about 800 s on the schematic.

The two checkerboard passes and retention take 157 minutes, nearly the whole
budget. Most of their time is in the PSP models: at typ a trapezoidal
iteration costs about 24 ms, of which the matrix load takes about 90 %, and
ngspice needs about five iterations a time point. The two levers that are
left both need a decision on the benches. Node vdd sees the whole macro's
supply current behind the bench's 0.5 ohm source with no capacitance of the
bench, and every stop of trapezoidal integration in this work fell on it.
If trapezoidal integration at reltol 1e-3 ran through that node at every
corner, the checkerboard passes would save about 20 %, and the sleep benches
might leave gear altogether. Running both passes in one deck a corner would save five
operating points, about 6 minutes.

The runs were made on a machine with a load of 10 to 13 on 8 cores, and the
same inverse pass at fs took 580 s and 602 s in two runs, so each figure is
good to about 5 %. The write_margin and snm rows are from the CI run, and the
sram_array.toml row is from the three runs in build/signoff/sram_array,
made by others on the same machine.

All ten checkerboard passes at trap 5e-4 ran with no wrong bit, in 580 to
678 s, and the access bench ran at every corner in 186 to 241 s, so none of
these settings has yet stopped at any corner.

=================== ======= ======= ======= ======= =======
Run (CPU s)         typ     slow    fast    sf      fs
=================== ======= ======= ======= ======= =======
checkerboard        640     664     655     621     663
checkerboard_inv.   634     632     639     678     580
access              186     194     224     215     241
=================== ======= ======= ======= ======= =======

5 Sleep bench settings on the schematic array
=============================================

The sleep benches' integration settings were chosen on the schematic array,
with SPARSE 1.3, as the cheapest that keep each figure within 1 % of gear at
reltol 1e-4, or on the pessimistic side by at most 5 %, with the counts of
wrong bits unchanged.

=============== ======== ===================== ============================== ======== ====================
Bench           Corner   Settings              Figures                        CPU s    Run
=============== ======== ===================== ============================== ======== ====================
leakage         fast 85  gear, reltol 1e-4     463.66 nA, clock 0.18 nA       1017     pdn_leak_ref
leakage         fast 85  gear, reltol 3e-4     466.26 nA, clock 1.78 nA       507      pdn_leak_g3
leakage         fast 85  trap, reltol 1e-3     470.41 nA, clock 2.38 nA       425      pdn_leak_trap
wake            slow     gear, reltol 1e-4     31.796 ns, 19.88 mV, 0 errors  172      pdn_wake_slow_ref
wake            slow     gear, reltol 3e-4     31.721 ns, 19.75 mV, 0 errors  126      pdn_wake_slow_g3
wake            slow     trap, reltol 1e-3     31.769 ns, 19.76 mV, 0 errors  90       pdn_wake_slow_trap
pd_entry        fast     gear, reltol 1e-4     0 errors                       342      pdn_pde_ref
pd_entry        fast     gear, reltol 3e-4     0 errors                       200      pdn_pde_g3
pd_entry        fast     trap, reltol 1e-3     0 errors                       118      pdn_pde_trap
wake_reset      typ      gear, reltol 1e-4     0 errors, VDDP 97.66 %         869      pdn_wr_ref
wake_reset      typ      gear, reltol 3e-4     0 errors, VDDP 97.23 %         697      pdn_wr_g3
reset_asleep    typ      gear, reltol 1e-4     9.942 ns                       250      pdn_ra_ref
reset_asleep    typ      gear, reltol 3e-4     9.947 ns                       203      pdn_ra_g3
reset_asleep    typ      trap, reltol 1e-3     stopped at 18.5 ns                      pdn_ra_trap
retention       fast     gear, reltol 1e-4     0 errors                       714      pdn_ret_ref
retention       fast     gear, reltol 3e-4     0 errors                       557      pdn_ret_g3
retention       fast     trap, reltol 1e-3     stopped at 46.3 ns                      pdn_ret_trap
=============== ======== ===================== ============================== ======== ====================

Trapezoidal integration stopped with 'timestep too small' on VDD where the
header turns on hard (failure note on the trapezoidal rule at the header
turn-on), so every bench with a wake-up runs with gear at reltol 3e-4. The
leakage bench keeps reltol 1e-4. Its total moves by less than 1.5 % in the
looser settings, but the clock's share, a difference of two currents of
about 460 nA, moves by 1.6 to 2.2 nA against a limit of 5 nA. The retention
pair straddles a change of the sense amplifier, so it compares the count of
wrong bits only.

6 CPU time of the CI run of commit b129cec
==========================================

The table below is the CPU time of every ngspice run of the CI run of commit
b129cec (``.ci/run`` on a clean clone with an empty HOME, 2,637 s of wall time
on 8 cores, SIGNOFF OPEN), summed from the 'Total elapsed time' of each
run.log by tools/cpu_table.py, with the schematic array and the settings of
that commit. The retention run at typ stopped at the bench's 30-minute limit
and is counted at 30 minutes.

======================= ==== ========== ==========
Bench                   Runs CPU min    Longest
======================= ==== ========== ==========
checkerboard            5    64.6       13.4
checkerboard_inverse    5    65.2       13.6
access                  5    18.6       4.0
power                   1    7.4        7.4
split                   150  24.3       0.7
snm                     150  0.8        0.0
write_margin            150  3.1        0.0
wake                    5    14.3       3.7
pd_entry                5    21.1       4.6
retention               5    69.8       30.0
wake_reset              1    11.0       11.0
reset_asleep            1    2.8        2.8
leakage                 1    6.6        6.6
Total                        309.5
======================= ==== ========== ==========
