=================
Simulation time
=================

1 Sleep benches
===============

Each sleep bench carries its own ``.option`` line after the configuration's
``method=gear reltol=1e-4``, and the later line takes effect. The settings were
chosen as the cheapest that keep the bench's figures within 1 % of the run at
gear, reltol 1e-4, or on the pessimistic side by at most 5 %, with the counts of
wrong bits unchanged. Each bench was run once in both settings at its worst
corner, on the schematic netlists, with ``signoff sim signoff/sram16x16.toml
BENCH --corner CORNER -j 1 --out build/signoff/RUN``. CPU seconds are the
'Total analysis time' at the end of each run.log, on a machine shared with
other runs.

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
turn-on), so every bench with a wake-up runs at gear, reltol 3e-4. The leakage
bench keeps reltol 1e-4. Its total moves by less than 1.5 % in the looser
settings, but the clock's share, a difference of two currents of about 460 nA,
moves by 1.6 to 2.2 nA against a limit of 5 nA.

The retention run at reltol 1e-4 was made after a change of the sense
amplifier, and the run at 3e-4 before it, so that pair compares the count of
wrong bits only.

The settings in use give the CPU time below for one run a corner. The
wake_reset and reset_asleep rows run at typ only and the leakage rows at fast
only.

=============== ===================== ==================== ===============
Bench           Settings              CPU s a run          Corners
=============== ===================== ==================== ===============
leakage         gear, reltol 1e-4     1017                 1
wake            gear, reltol 3e-4     126 (slow)           5
pd_entry        gear, reltol 3e-4     200 (fast)           5
wake_reset      gear, reltol 3e-4     697                  1
reset_asleep    gear, reltol 3e-4     203                  1
retention       gear, reltol 3e-4     557 (fast)           5
=============== ===================== ==================== ===============

The pd_entry bench now leaves the reset at 3 ns and writes from edge 2, since
without release flip-flops edge 0 already acts as edge m+1. It runs 146 ns
instead of 186 ns.

2 Awake benches
===============

The awake benches (checkerboard and its inverse, access, power) power up over
the first nanosecond with the storage nodes set by .ic, because the operating
point of the whole macro stalled in gmin stepping (failure note on the awake
operating point). They were compared in the settings below at one corner each,
on the schematic netlists, with ``signoff sim`` runs into
``build/signoff/RUN``. The circuits were those of the working tree at the time
of each run, so the two runs of one pair always share a circuit, but different
pairs do not. Seconds are the 'Total analysis time' or 'Total elapsed time' at
the end of each run.log.

========== ====== ================= ================================== ====== =================
Bench      Corner Settings          Figures                            CPU s  Run
========== ====== ================= ================================== ====== =================
access     typ    gear, 1e-4        1.2760 ns, VDDP drop 4.468 %       329    me_acc_gear
access     typ    gear, 3e-4        1.2849 ns (+0.7 %), 4.456 %        251    me_acc_gear_3e-4
access     typ    trap, 5e-4        1.2885 ns (+1.0 %), 4.448 %        158    me_acc_trap_5e-4
access     typ    trap, 1e-3        1.3483 ns (+5.7 %), 4.396 %        115    me_acc_trap
access     typ    trap, 3e-4        stopped at 0.56 ns on vdd                 me_acc_trap_3e-4
access     slow   gear, 1e-4        1.9758 ns, 3.792 %                 360    me_acc_slow_gear
access     slow   trap, 5e-4        1.9997 ns (+1.2 %), 3.766 %        167    me_acc_all_t5
access     fast   trap, 5e-4        stopped at 0.49 ns on vdd                 me_acc_all_t5
checker.   sf     gear, 1e-4        0 wrong bits                       1218   me_cb_gear
checker.   sf     trap, 1e-3        0 wrong bits                       438    me_cb_trap
checker.   fast   trap, 1e-3        stopped at 0.46 ns on vdd                 me_cb_trap_fast
split      sf     gear, 1e-4        6 samples, 411.9 to 470.1 mV       8.3    me_split_gear
split      sf     trap, 1e-3        6 samples, 0.2 to 0.3 % smaller    9.3    me_split_trap
========== ====== ================= ================================== ====== =================

Trapezoidal integration stopped with 'timestep too small' on node vdd at the
cold corners during the power-up, and again at typ and sf once the awake
benches started with the rails charged, where the header's gate moved at the
start. The awake benches therefore run gear at reltol 5e-4, which ran at every
corner for access (run me_acc_final) and at fast and sf before it (run
me_acc_g5). Gear at 5e-4 was not compared against gear at 1e-4 on one circuit,
so the 1 % check of that setting is still open. The split bench keeps gear at
1e-4, because trapezoidal integration was no faster there. The write margin
and read SNM benches take about a second of analysis a run, so reading the
models dominates them and no setting was tried.

3 CPU time of the CI run
========================

The table below is the CPU time of every ngspice run of the CI run of commit
b129cec (``.ci/run`` on a clean clone with an empty HOME, 2,637 s of wall time
on 8 cores, SIGNOFF OPEN), summed from the 'Total elapsed time' of each
run.log by tools/cpu_table.py. The retention run at typ stopped at the
bench's 30-minute limit and printed no time, so it is counted at 30 minutes
by hand. That gap made the table step in ``.ci/run`` report a failure, which
does not gate CI.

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

The total is 309.5 CPU minutes against the budget of 160, and the longest run
is the retention run at typ, which did not finish, against 20. Without it the
longest is a checkerboard pass at 13.6 minutes. The checkerboard passes at
gear, reltol 5e-4 take 130 minutes together, so the budget needs trapezoidal
integration to run on the awake benches, which first needs a power-up that it
survives (section 2). The table does not count reading the models into each
of the 450 mismatch runs beyond what ngspice itself reports, nor the time of
signoff and Python.
