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
checkerboard        awake OP, guesses trap, reltol 5e-4    0.5 ns
checkerboard_inv.   awake OP, guesses trap, reltol 5e-4    0.5 ns
access              awake OP, guesses trap, reltol 3e-4    0.5 ns
power               awake OP, guesses trap, reltol 5e-4    0.5 ns
split               OP, guesses       trap, reltol 2e-4    100 ps
pd_entry            .ic, uic          gear, reltol 3e-4    0.5 ns
wake                sleep OP, guesses gear, reltol 2e-4    0.5 ns
retention           sleep OP, guesses gear, reltol 3e-4    0.5 ns
wake_reset          sleep OP, guesses gear, reltol 3e-4    0.5 ns
reset_asleep        sleep OP, guesses gear, reltol 5e-4    0.5 ns
leakage             sleep OP, guesses gear, reltol 1e-4    0.5 ns
snm                 own               gear, reltol 1e-4    own
write_margin        own, uic          trap, reltol 2e-4    50 ps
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
retention      225 ns   76 ns    VDDA restored from 5 to 10 ns, wake request after
                                 edge 1, rows 0, 1 and 5 read, then all 256
                                 storage nodes compared, in place of reading all
                                 16 rows
wake_reset     255 ns   96 ns    Rows 5 and 6 read, then all 256 storage nodes
                                 compared, in place of reading all 16 rows
============== ======== ======== =================================================

The wake_reset figure is now the sum of the read errors and the storage node
errors. Row 5 must keep the all-ones word that the refused writes tried to
clear, and row 6 must hold the accepted word, and both are read through the
periphery after the wake. The other 14 rows are compared at their storage
nodes, which checks every cell directly.

The retention figure is built the same way. Rows 0 and 1 hold inverse words,
so their two reads take every column through a 0 and a 1 after the wake, and
row 5 holds all ones. Every cell is then compared at its storage node, which
is where a cell that lost its data at 0.8 V shows. At fast the shorter run
took 219.3 CPU s with no wrong bit (run s10_ret_fast), where the full
sequence took 773.5 s in the CI run of commit a9d1d80, on a more loaded
machine.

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

With the narrower Q and latch clamps and the stacked enable of the clock gate
(failure note on the leakage with CLK held), the access bench at trap 5e-4
stopped at 92.1 ns on node vdd at slow. The settings below were compared on
hand copies of that run's deck, which differ only in their ``.option`` line
and were not kept. Trapezoidal integration at 3e-4 lies closest to the
reference and keeps the drop on the pessimistic side, so the access bench
now runs at trap 3e-4.

============= ====== ==================== ============================== ======
Bench         Corner Settings             Figures                        CPU s
============= ====== ==================== ============================== ======
access        slow   gear 1e-4, KLU       2.2434 ns, VDDP drop 3.7756 %  291
access        slow   trap 5e-4, KLU       stopped at 92.1 ns on vdd      144
access        slow   trap 4e-4, KLU       2.2619 ns (+0.83 %), 3.7769 %  130
                                          (+0.04 %)
access        slow   trap 3e-4, KLU       2.2446 ns (+0.05 %), 3.7843 %  143
                                          (+0.23 %)
access        slow   gear 3e-4, KLU       2.2615 ns (+0.81 %), 3.7737 %  193
                                          (-0.05 %)
access        slow   gear 5e-4, KLU       2.2733 ns (+1.33 %), 3.7758 %  169
                                          (+0.01 %)
============= ====== ==================== ============================== ======

The checkerboard at trap 1e-3 counted the same wrong bits as gear at 1e-4,
but its inverse pass at fs stopped on node vdd (failure note on looser
trapezoidal settings), so both passes run at trap 5e-4, which costs about
25 % more (runs cpu_cb_*_t5 and cpu_cbi_*_t5, 580 to 678 s a pass at the
five corners, with 10 to 13 runs loading the machine). The folder of the run
at trtol 20 was removed, so that row names no run.

Looser control of the step was tried again once the benches started from
their guesses, first on hand copies of the checkerboard deck at typ cut to
45 ns (build/cpu/s10), and then on whole runs. Every setting that took fewer
time points stopped on node vdd somewhere.

========================== =========================================== ====================
Settings, trap 5e-4, KLU   Result                                      Run
========================== =========================================== ====================
as used                    552 time points, 2415 iterations, 75.0 s    build/cpu/s10 (h0)
trtol 10                   484 time points, 2201 iterations, 63.8 s    build/cpu/s10 (k1)
vntol 1e-5, abstol 1e-11   552 time points, 2361 iterations, 63.5 s    build/cpu/s10 (k3)
reltol 1e-3                418 time points, 1932 iterations, 54.7 s    build/cpu/s10 (j)
10 pF from vdd to ground   552 time points, 2415 iterations, 73.9 s    build/cpu/s10 (h)
chgtol 1e-13               274 time points, 1628 iterations, 48.3 s    build/cpu/s10 (k2)
chgtol 1e-12               stopped at 15.6 ns on vdd                   build/cpu/s10 (k4)
largest step 2 ns          stopped at 15.0 ns on vdd                   build/cpu/s10 (b)
chgtol 1e-13, access slow  stopped at 66.7 ns on vdd                   s10_acc_slow_c13
same with itl4 40          stopped at 66.7 ns on vdd                   s10_acc_slow_c13i
same with 10 or 100 pF     stopped at 71.1 and 31.1 ns on vdd          build/cpu/s10acc
from vdd to ground
chgtol 1e-13, inverse fs   stopped at 20.8 ns on vdd                   s10_cbi_fs_c13
same with itl4 40          stopped at 20.8 ns on vdd                   s10_cbi_fs_c13i
========================== =========================================== ====================

The stops fall at the same time with ten times the Newton iteration limit,
so the step is cut by the truncation error, not by Newton. A capacitor at
vdd does not change the count of time points and does not remove the stops.
The capacitors in these copies were plain ngspice elements for the trial and
are in no bench.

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

4 Operating-point guesses
=========================

Every bench that starts from its operating point includes a file of
``.nodeset`` lines from benches/nodeset, one line per circuit node, written by
tools/make_nodeset.py (``make nodesets``). The tool takes the signoff run
folder of one bench, solves that deck's operating point, for which ngspice
does not apply the .ic lines, and writes each node as a share of the bench
supply, so that one file serves every corner. Nodes that the deck sets by .ic
are left to it. The awake benches share awake.inc (checkerboard at typ), the
four sleep benches share asleep.inc (wake at typ), and the leakage and split
benches have files of their own.

The six sleeping macros of the leakage bench are solved apart
(``--parts vdrv clk_in``), each at the start of a transient, where its .ic
lines hold, in about a minute each. Together from their .ic lines they were
still in gmin stepping at the 30-minute time-out unguided (run lk_bench6),
and guesses from the plain operating point had not brought them out of it
after 20 minutes (run lk_fix1g). With the guesses from the parts the bench
took 8.0 CPU minutes (run lk_fix2).

Without the guesses the macro's operating point took dynamic gmin stepping,
about 490 Newton iterations at about 160 ms each against 27 ms for an
iteration of the transient, or 80 CPU s of every awake run. With them Newton
converges in four iterations and about 2 s (hand copies of the checkerboard
deck at typ, 0.5 ns long, in build/cpu/s10). Each pair below ran on the same
netlist on an otherwise idle machine.

============ ========= ===================================== ======== ======== ==================================
Bench        Corner    Figures, without and with the guesses Without  With     Runs
                                                             (CPU s)  (CPU s)
============ ========= ===================================== ======== ======== ==================================
access       slow      2.06238 ns and 3.37046 % in both      232.8    176.4    s10_acc_slow_ref, s10_acc_slow_ns
wake         typ       31.0066 ns in both, 5.35744 and       161.4    143.8    nodeset_asleep, s10_wake_typ_ns
                       5.35742 mV
leakage      fast 85   425.812 nA in both, clock 1.09024     247.8    190.5    nodeset_leakage, s10_leak_ns
                       and 1.09023 nA
retention    fast      0 errors in both                      219.3    197.7    s10_ret_fast, s10_ret_fast_ns
split        slow      10 samples, 190.101 to 227.442 mV     7.2 to   4.8 to   rev_split_slow, s10_split_slow_ns
                       and 190.102 to 227.442 mV, no sense   11.2     5.9
                       error in both                         a sample a sample
============ ========= ===================================== ======== ======== ==================================

The split pair is not on one machine load, since rev_split_slow ran while
other work loaded the machine. The pd_entry bench keeps its uic start. Started
from the awake operating point with the guesses instead, it took 218.8 CPU s
at fast against 217.4 s (runs s10_pde_fast_ns and s10_pde_fast_ref), with no
wrong bit in either.

A stale file only costs time. ngspice ignores a nodeset on a node that is
gone, with a warning, and a poor guess falls back to gmin stepping. Where a
deck sets no .ic on a bistable node, the guess picks the state that the node
had in the run that the file came from. The files must be rewritten with
``make nodesets`` after a change of any netlist.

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

6 Sleep bench settings on the extracted array
=============================================

The sleep benches were compared again on the extracted array, with KLU and
the guesses of section 4, at gear with reltol 5e-4 against gear at 1e-4 and
at the 3e-4 that they use. Each pair ran through a copy of the configuration
in build/cpu_lead, whose decks differ from the benches only in their
``.option`` line, on a machine shared with three to five other ngspice runs.

============= ====== ========= ===================================== ====== ====================
Bench         Corner Settings  Figures                               CPU s  Run
============= ====== ========= ===================================== ====== ====================
wake          slow   gear 1e-4 31.7592 ns, VDDP 22.8824 mV at request 194.6  lead_wake_g1
wake          slow   gear 3e-4 31.7732 ns (+0.04 %), 22.8824 mV       138.9  lead_wake_g3
wake          slow   gear 5e-4 31.7800 ns (+0.07 %), 22.8820 mV       128.7  lead_wake_g5
pd_entry      fast   gear 1e-4 0 wrong bits                           301.8  lead_pde_g1
pd_entry      fast   gear 5e-4 0 wrong bits                           178.6  lead_pde_g5
retention     fast   gear 5e-4 0 wrong bits                           148.0  lead_ret_g5
reset_asleep  typ    gear 1e-4 9.94188 ns                             180.9  lead_ra_g1
reset_asleep  typ    gear 5e-4 9.95233 ns (+0.11 %)                   106.8  lead_ra_g5
wake_reset    typ    gear 5e-4 stopped at 36.8 ns on node vdd                lead_wr_g5
============= ====== ========= ===================================== ====== ====================

At the worst corner every figure stayed within 0.11 % of gear at 1e-4, on
the pessimistic side. The benches were then run at gear 5e-4 at their other
corners (runs lead_g5_BENCH_CORNER), and three of them stopped with
'timestep too small' on node vdd as the header turned on.

============= ======================================================== ===========================
Bench         Gear 5e-4 at the other corners                           Result
============= ======================================================== ===========================
wake          0 wrong bits at fast and fs, stopped at 37.9 ns at typ   kept at gear 3e-4
              and 35.8 ns at sf
pd_entry      0 wrong bits at typ, sf and fs, stopped at 36.4 ns at    kept at gear 3e-4
              slow
retention     0 wrong bits at slow and sf, stopped at 27.9 ns at typ   kept at gear 3e-4
reset_asleep  runs at typ only                                         gear 5e-4
============= ======================================================== ===========================

Only reset_asleep, which runs at the typical corner alone, moved to gear
5e-4. The stops are the same failure as the trapezoidal rule at the header
turn-on (failure note on the trapezoidal rule at the header turn-on), now at
a looser gear setting, and are recorded in the failure note on looser gear
settings in the sleep benches.

7 CPU time of the CI run of commit 4e80800
==========================================

The table below is the CPU time of every ngspice run in the CI run of commit
4e80800 (``.ci/run`` on a clean clone with an empty HOME, 2,091 s of wall
time on 8 cores with no other work on the machine, SIGNOFF OPEN for
sram16x16 and SIGNOFF PASS for sram_array), as tools/cpu_table.py printed it
at the end of that run. Each figure is the sum of the 'Total elapsed time' of
the ngspice logs of a run folder, so the model bench counts its block runs
and its whole-macro read together. The logic bench, the reset test and the
flow run no ngspice and are not in the table; the flow took about 65 s of
wall time and 70 CPU s in its build step. The middle column is the CI run of
commit 410d49d, whose machine carried two other ngspice runs, and the right
one the CI run of commit 0e98bab, before the model, the sequencer views and
the last two faults.

============================ ==== ======== ======== =========== ===========
Bench                        Runs CPU min  Longest  410d49d     0e98bab
                                                    (CPU min)   (CPU min)
============================ ==== ======== ======== =========== ===========
checkerboard                 5    53.2     11.2     65.3        49.1
checkerboard_inverse         5    58.2     12.1     60.5        47.6
access                       5    13.6     3.0      17.4        13.3
power                        1    6.0      6.0      6.6         5.5
split                        150  16.7     0.2      21.7        15.9
snm                          150  1.1      0.0      1.2         1.0
write_margin                 150  4.4      0.0      4.4         3.8
wake                         5    12.7     2.8      14.3        10.2
pd_entry                     5    20.3     4.4      22.2        17.7
retention                    5    18.2     3.9      18.1        15.2
wake_reset                   1    4.1      4.1      4.7         3.5
reset_asleep                 1    2.0      2.0      2.0         2.2
leakage                      1    3.4      3.4      3.8         2.9
model                        5    13.6     2.9      15.1
fault bitcell_pull_down      150  1.2      0.0      1.3         1.0
fault sae_driver_length      1    2.9      2.9      2.5
array_swing (sram_array)     3    1.9      0.7      1.8         1.5
Total                             233.5    12.1     263.0       190.3
============================ ==== ======== ======== =========== ===========

The total is 233.5 CPU minutes against the budget of 200, so the budget stays
on the pending list. The longest run, a checkerboard pass at 12.1 minutes, is
within the limit of 20. On the standard machine with 2 cores the run would
take about 117 minutes of ngspice, at the edge of CI's 120. The benches that
this run shares with the run of commit 0e98bab took 217.0 minutes against
190.3, with the same figures to the digit, so about 14 % of the gap is the
machine. The model adds 13.6 minutes at its five corners and its planted
fault 2.9, against 12 and 3 in the plan, because its front run (clock to word
line) holds the whole periphery.

The two checkerboard passes remain half of the total. Each time point
evaluates 3,957 PSP devices, of which 1,728 are the extracted array, 800 the
25 kit flip-flops and 416 the output latches, at about 29 ms an iteration
(run lead_cb_typ and its 45 ns hand copies in build/cpu_lead, 'Matrix load
time' 70 s of 78 s). A pass takes about 95 time points a period, most of them
in the nanosecond after each clock edge, where the flip-flops, the decoder,
the word lines and the bitlines switch, and about two a nanosecond in the
quiet phases at the largest step of 0.5 ns. A smaller count of devices in the
passes, such as data registers of fewer devices (architecture, section 5.3),
is the lever left.


8 CPU time of the CI run of commit f8b5fdb
==========================================

The table below is the CPU time of every ngspice run in the CI run of commit
f8b5fdb (``.ci/run`` on a clean clone with an empty HOME, 1,986 s of wall time on
8 cores, with no other ngspice run on the machine after its first minutes), as tools/cpu_table.py printed it
at the end of that run. The right column is the CI run of commit 4e80800
(section 7).

===================================== ==== ======== ======== ===========
Bench                                 Runs CPU min  Longest  4e80800
                                                             (CPU min)
===================================== ==== ======== ======== ===========
faults/bitcell_pull_down/run/spec/snm  150      1.1      0.0         1.2
faults/sae_driver_length/run/spec/mod    1      2.4      2.4         2.9
spec/access                              5     23.0      4.8        13.6
spec/checkerboard                        5     57.9     12.1        53.2
spec/checkerboard_inverse                5     47.7      9.9        58.2
spec/leakage                             1      2.5      2.5         3.4
spec/model                               5     12.1      2.6        13.6
spec/pd_entry                            5     15.6      3.2        20.3
spec/power                               1      5.0      5.0         6.0
spec/reset_asleep                        1      2.3      2.3         2.0
spec/retention                           5     13.2      2.9        18.2
spec/snm                               150      0.7      0.0         1.1
spec/split                             150     18.3      0.2        16.7
spec/wake                                5      9.9      2.5        12.7
spec/wake_reset                          1      4.0      4.0         4.1
spec/write_margin                      150      3.5      0.0         4.4
spec/array_swing (sram_array)            3      1.7      0.6         1.9
Total                                         220.9     12.1       233.5
===================================== ==== ======== ======== ===========

The total is 220.9 CPU minutes against the budget of 200, so the budget stays
on the pending list. The longest run is within the limit of 20 minutes. The
access bench grew by its back-to-back write case (135 ns in place of 85 ns),
and the wake bench runs at reltol 2e-4 (failure note on the wake bench at
fast). The 16 data latches of 10 devices each, in place of kit flip-flops of 32,
took about 350 devices out of the checkerboard passes, which moved their time
little.


9 Fewer devices and shorter runs
================================

A profile of one checkerboard pass at typ (a copy of the CI run's deck of
commit f8b5fdb with ``.option acct``, 601.2 CPU s) counted 4,859 time points,
1,021 of them rejected, and 22,035 Newton iterations, with 523.7 s of matrix
load. About 115 time points fall in each 10 ns period, 41 % of them in the
1.5 ns after the rising edge. The cost is therefore set by the PSP devices
evaluated at each iteration and by the number of periods. The levers below
were run, each on one bench at one corner. The access and checkerboard runs
use the extracted array with the schematic periphery, and the split and
write margin runs are schematic.

9.1 Changes kept
----------------

The changes below were taken into the design and the benches.

===================================== ============================================ ==============================
Change                                Figures                                      Runs
===================================== ============================================ ==============================
Access bench from 135 to 95 ns: the   176.1 CPU s at fast against 270.2 s in the   c7_access_fast
back-to-back writes open the          CI run of f8b5fdb; 0.92197 ns against
sequence and feed the reads after     0.92198 ns, VDDP drop 3.859 against 3.863 %,
them                                  0 wrong bits
Write driver of 6 devices in place    Checkerboard pass at typ: 570.8 s, 21,708    c7_wd_cb_typ, c7_cb_base_typ
of 18 (192 devices fewer)             iterations, 493.5 s of load, against 601.2
                                      s, 22,035 and 523.7 s
Output latch of 16 devices in place   Side by side on copies: checkerboard at sf   build/dl7_cpu
of 26 (160 devices fewer)             451.4 against 490.2 s, access at slow 125.2
                                      against 132.0 s
Split at trap, reltol 2e-4, in place  30 samples at sf within -0.53 to +0.015 %    c7_wd_split_sf,
of gear at 1e-4                       of gear at 1e-4, worst sample 172.26         c7_wd_split_t2_sf
                                      against 172.65 mV, 0 sense errors; 187.1
                                      against 202.6 CPU s
Write margin at trap, reltol 2e-4,    30 samples at fs: written node 97.303        c7_wm_ref_fs, c7_wm_t2s50_fs
with a largest step of 50 ps in       against 97.278 %, 0 failures; 15.5 against
place of gear at 1e-4 and 5 ps        36.0 CPU s
===================================== ============================================ ==============================

The output-latch runs (build/dl7_cpu and the dl7_ runs) were made in a
separate checkout, whose build folder was removed after the latch was merged,
so those folders no longer exist and their figures are the ones recorded at
the time.

The split settings were first compared on the earlier write driver. Trap at
reltol 5e-4 put the worst sample 1.27 % on the optimistic side (168.90
against 166.78 mV), outside the rule of section 3, and gear at 3e-4 and trap
at 2e-4 were within it (runs c7_split_t5_sf, c7_split_g3_sf, c7_split_t2_sf
and c7_split_g1_sf). Gear at 1e-4 with the largest step of 50 ps gave the
write margin 97.282 % in 17.6 s (run c7_wm_s50_fs).

9.2 Trials not kept
-------------------

Two trials on the checkerboard pass at typ gave no saving and were dropped.
Inputs changing 2.5 ns after the edge in place of 1 ns took 23,074
iterations and 643.7 s against 22,035 and 601.2 s (runs c7_cb_d25_typ and
c7_cb_base_typ, stimulus written to build/cpu7/stim). A Newton limit of 25
iterations a time point (itl4) gave the same 21,708 iterations and 4,807 time
points as the limit of 10 (runs c7_cb_i25_typ and c7_cb_base2_typ), so the
rejected time points are cut by the truncation error and not by Newton.

The CPU seconds of this section were taken on a machine whose load changed
between two and eight ngspice runs, which moves a run's time by about 10 %
(the same checkerboard deck took 570.8 and 524.6 s, runs c7_wd_cb_typ and
c7_cb_base2_typ). Counts of iterations and time points do not depend on the
load.

10 CPU time of the CI runs of commits 89a0d28 and f712399
=========================================================

The table below is the CPU time of every ngspice run in the CI runs of
commits 89a0d28 and f712399 (``.ci/run`` on a clean clone with an empty HOME,
1,351 and 1,442 s of wall time on 8 cores with no other work on the machine,
SIGNOFF PASS for both configurations in both), as tools/cpu_table.py printed
it at the end of each run. The two commits differ only in the SAE load of
the split bench and in documents. The right column is the CI run of commit
f8b5fdb (section 8).

===================================== ==== ======== ======== ======== ======== ===========
Bench                                 Runs 89a0d28  Longest  f712399  Longest  f8b5fdb
                                           (CPU min)         (CPU min)         (CPU min)
===================================== ==== ======== ======== ======== ======== ===========
faults/bitcell_pull_down/run/spec/snm  150      0.8      0.0      0.9      0.0         1.1
faults/sae_driver_length/run/spec/mod    1      1.9      1.9      2.1      2.1         2.4
spec/access                              5     10.2      2.1     10.3      2.2        23.0
spec/checkerboard                        5     35.3      7.3     36.0      7.4        57.9
spec/checkerboard_inverse                5     35.4      7.3     39.1      8.1        47.7
spec/leakage                             1      2.0      2.0      2.0      2.0         2.5
spec/model                               5      9.2      1.9      9.9      2.1        12.1
spec/pd_entry                            5     11.9      2.5     13.6      3.0        15.6
spec/power                               1      3.9      3.9      4.1      4.1         5.0
spec/reset_asleep                        1      1.6      1.6      1.9      1.9         2.3
spec/retention                           5     10.5      2.3     11.5      2.6        13.2
spec/snm                               150      0.8      0.0      0.8      0.0         0.7
spec/split                             150      7.9      0.1      8.4      0.1        18.3
spec/wake                                5      8.7      2.0      8.5      1.9         9.9
spec/wake_reset                          1      2.9      2.9      3.1      3.1         4.0
spec/write_margin                      150      1.0      0.0      1.0      0.0         3.5
spec/array_swing (sram_array)            3      1.3      0.4      1.7      0.6         1.7
Total                                         145.5      7.3    154.9      8.1       220.9
===================================== ==== ======== ======== ======== ======== ===========

The totals are 145.5 and 154.9 CPU minutes against the budget of 200, and the
longest run, a checkerboard pass, takes 7.3 and 8.1 minutes against 20, so
the budget is met and leaves the pending list. The benches that the two runs
share on the same netlists took 6 % more in the second, with no other work
on the machine in either.

A pass of the checkerboard took 413 to 488 s in these runs against 543 to
723 s in the run of commit f8b5fdb. The write driver and the output latch
shed 352 devices, which the side-by-side runs of section 9.1 put at about 5
and 8 % of a pass each. No run isolated the rest of the difference. The same
pass at typ on the final netlists took 468.9 s without operating-point
guesses, which cost about 50 s of operating point (section 4), while four
other runs loaded the machine (run nodeset_awake), and the run of commit
f8b5fdb shared its first minutes with other ngspice runs. On the standard
machine with 2 cores these runs would take about 73 to 78 minutes of ngspice.

11 CPU time of the sign-off run of commit 8756eed
=================================================

The table below is the CPU time of the sign-off run of commit 8756eed, as
tools/cpu_table.py printed it (``make signoff`` on both configurations in the
development checkout, 8 cores, 21.5 minutes of wall time, with no other
ngspice run on the machine). It holds the sense amplifier's offset bench,
the drawn column of the write margin, the leakage bench with its third
sleeping macro, and the operating-point guesses regenerated on the final
netlists.

=================================================== ===== ======== ========
Bench                                               Runs  CPU min  Longest
=================================================== ===== ======== ========
faults/bitcell_pull_down/run/spec/snm               150   0.7      0.0
faults/sae_driver_length/run/spec/model             1     1.6      1.6
spec/access                                         5     9.6      2.0
spec/checkerboard                                   5     35.5     7.4
spec/checkerboard_inverse                           5     34.6     7.1
spec/leakage                                        1     6.1      6.1
spec/model                                          5     8.4      1.8
spec/pd_entry                                       5     11.4     2.4
spec/power                                          1     4.0      4.0
spec/reset_asleep                                   1     1.5      1.5
spec/retention                                      5     10.2     2.3
spec/sense_offset                                   500   6.2      0.0
spec/snm                                            150   0.9      0.0
spec/split                                          150   8.5      0.1
spec/wake                                           5     9.4      2.1
spec/wake_reset                                     1     2.8      2.8
spec/write_margin                                   150   4.1      0.0
spec/array_swing (sram_array)                       3     1.1      0.4
Total                                                     156.7    7.4
=================================================== ===== ======== ========

The total is 1.8 CPU minutes above the 154.9 of the CI run of commit f712399
although the offset bench adds 6.2 minutes and the leakage bench 4.1. The
write margin on the drawn column takes 4.1 minutes against 1.0 for the lumped
one. On the standard machine with 2 cores this run would take about 80
minutes of ngspice.

The CI run of commit 0de1951, on a clean clone with an empty HOME, took
155.1 CPU minutes with its longest run at 7.6 minutes (1,351 s of wall time
on 8 cores), and gave the same figures in every row and corner.

12 CPU time of the sign-off run of commit 3200347 and the CI run of 08e5d88
===========================================================================

The table below is the CPU time of the sign-off run of commit 3200347
(``make signoff`` on both configurations in the development checkout, about
30 minutes of wall time) and of the CI run of commit 08e5d88 (``.ci/run`` on a
clean clone with an empty HOME and the shared folder beside it, 1,897 s of
wall time), both on 8 cores with SIGNOFF PASS for both configurations, as
tools/cpu_table.py printed it. Commit 08e5d88 differs from 3200347 only in
documents, and the two runs gave the same figure in every row and corner.
They hold the leakage bench with six sleeping macros, the access bench and
the model bench's whole-macro read at trapezoidal 3e-4, and the narrower
clamps (failure note on the leakage with CLK held).

=================================================== ===== ========== ======== ========== ========
Bench                                               Runs  3200347    Longest  08e5d88    Longest
                                                          (CPU min)           (CPU min)
=================================================== ===== ========== ======== ========== ========
faults/bitcell_pull_down/run/spec/snm               150   1.0        0.0      0.9        0.0
faults/sae_driver_length/run/spec/model             1     1.9        1.9      2.2        2.2
spec/access                                         5     14.5       3.2      16.3       3.5
spec/checkerboard                                   5     42.2       8.7      50.4       10.4
spec/checkerboard_inverse                           5     47.3       9.8      46.8       9.8
spec/leakage                                        1     9.7        9.7      9.3        9.3
spec/model                                          5     11.3       2.3      10.5       2.2
spec/pd_entry                                       5     15.2       3.2      16.3       3.5
spec/power                                          1     5.3        5.3      5.0        5.0
spec/reset_asleep                                   1     2.5        2.5      2.3        2.3
spec/retention                                      5     14.6       3.3      14.0       3.4
spec/sense_offset                                   500   8.2        0.0      8.8        0.0
spec/snm                                            150   0.8        0.0      1.1        0.0
spec/split                                          150   10.1       0.1      12.8       0.1
spec/wake                                           5     11.6       2.8      11.4       2.7
spec/wake_reset                                     1     4.1        4.1      4.4        4.4
spec/write_margin                                   150   6.3        0.1      5.8        0.1
spec/array_swing (sram_array)                       3     1.5        0.5      1.8        0.6
Total                                                     208.1      9.8      220.1      10.4
=================================================== ===== ========== ======== ========== ========

Both totals are over the budget of 200, which stands on the pending list.
Most of the rise from the 156.7 minutes of section 11 is the machine. The
benches that this change did not touch took 1.2 to 1.4 times as long as
there (checkerboard 42.2 and 50.4 against 35.5, its inverse 47.3 and 46.8
against 34.6, retention 14.6 and 14.0 against 10.2), and the leakage bench of
commit 57d8eb6, with its three macros, took 555 s alone on this machine (run
lk_base) against 366 s in that run. The six macros of the new leakage bench
took 480 s alone (run lk_fix2). At slow the access bench took 143 CPU s at
trapezoidal 3e-4 against 144 s for the stopped run at 5e-4 (section 3).
