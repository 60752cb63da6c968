=====================
Design review findings
=====================

The plan was reviewed before design work by working concrete cases through it.
Each finding below gives the failing case, its severity, the fix taken into
the design and the bench row or run that covers it now. A row named in the
last column is a [[spec]] row of signoff/sram16x16.toml.

1 Findings on the plan
======================

The findings of the first review are listed below.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
R1    Write to row 15, then read row 0 in the   serious  Write drivers start on CLK_D from settled    function and function_typ (no idle cycle
      next cycle. Drivers acting on CLK with             flip-flop outputs. PRE_N turns precharge     between a write and the next read), and
      the old write data split the bitlines              off at the edge only, so the bitlines just   bitline_droop in the access bench: fall of
      before word line 0 rose.                           float until the word line.                   each bitline from the edge to the replica
                                                                                                      word line, after a write, below 50 mV.
R2    A write of the inverse of the current Q   moderate Output latch takes the sense amplifier only  q_hold in the access bench: Q held while the
      flipped Q through the sense amplifier.             while SAE is high.                           inverse of Q is written, every corner.
R3    Clock running in power-down clocked the   serious  Static clock gate on VDD, the periphery      leakage_clock: sleep current with CLK
      always-on flip-flops, 30 to 40 times the           clock buffer on VDDP.                        running less with CLK low, below 5 nA.
      leakage limit.
R4    RST_N while asleep raised READY and       serious  RST_N sets the state after edge m and is     wake_reset_errors: wake by RST_N released
      dropped CLAMP at once, so an access could          released synchronously by the system, so     1 ns before an edge with CE and WE high,
      start on an unrestored rail.                       the first edge after the release acts as     rows 5 and 6 read, all 256 storage nodes
                                                         edge m+1 and no release flip-flops are       compared; logic_reset: READY low through
                                                         needed. RST_N stays low for one period.      the first edge after the release.
R5    Wake runs started from a powered rail,    serious  Sleep benches start from an operating point  wake_vddp: VDDP at the wake request below
      so the ramp and the restore from 0 V               with PD high and the state set by .ic.       100 mV. The sign-off notes an operating point
      were never simulated.                                                                           that needed the transient fallback.
R6    A write on the edge where READY falls     moderate READY changes only after a falling edge.     pd_entry_errors: a write on the PD edge n is
      fell inside the CE flip-flop's hold                                                             kept through entry and wake, every corner.
      window.
R7    Q clamp fought a powered driver, and      moderate Q clamp follows SLEEP, output latches reset  wakeup: an all-ones word read after the wake,
      random latches after a wake timed the              while CLAMP is high, Q low after wake-up.    timed on its last bit; q_high_asleep printed.
      wake early.
R8    CI time of the planned benches exceeded   serious  Budget held in CPU minutes, faults aim at    CPU table of each CI run, printed by .ci/run
      the limit.                                         short rows, Q loaded by an inverter, sleep   and kept in the simulation time note, with
                                                         benches start settled, checkerboard in two   the total against 200 CPU minutes and the
                                                         passes.                                      longest run against 20.
R9    Split at sf, -40 C lost 35 to 45 mV to    serious  Replica h and detector set at sf for a       bitline_split and sense_errors, 30 samples at
      replica mismatch, below 100 mV.                    large nominal split.                         every corner, with the current ratio printed.
R10   Header drop at slow against its           moderate Off-current measured first, header sized     vddp_drop in the access bench (lowest VDDP
      leakage line.                                      between the two, MIM decap on VDDP.          while the bitlines are restored after a
                                                                                                      write, every corner) and header_na in the
                                                                                                      leakage bench.
R11   Access and power budgets close only       moderate Budgets rebuilt at 2.3 ns and 211 uW.        read_access on the extracted array at every
      against the limits.                                                                             corner and power at typical.
===== ========================================= ======== ============================================ =============================================

2 Findings of the second review
===============================

A second reading of the plan gave the three cases below. Each was checked
with the shortest run that shows it.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
S1    Reset while asleep with PD high left the  serious  The clock enable is set while CLK is low and reset_asleep: RST_N pulsed while asleep with
      sequencer clock off with the header on,            PD or SLEEP is low, and cleared only while   PD high, SLEEP must rise again within 50 ns.
      so the macro never returned to sleep.              CLK is low with SLEEP and PD high.
S2    No bench wrote a bitcell under mismatch,  serious  Pull-up sized far below the access device    write_failures: both values written through
      so a cell that cannot be written passed            (0.15 um by 0.5 um PMOS).                    the write driver, 30 samples at every corner.
      every row.
S3    Power-down entry was never simulated on   serious  None needed in the circuit. A bench now      pd_entry_errors: last write, entry through
      transistors, so data lost on entry                 runs the entry on transistors.               edges n to n+2, wake, all 256 storage nodes
      passed.                                                                                         compared, every corner.
===== ========================================= ======== ============================================ =============================================

3 Findings on the first cut and the revised plan
================================================

The first cut was read as built and its CI rerun, and the revised plan was
reviewed again. The findings below carry the run or bench row that covers
each. Figures are from the schematic netlists.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
R12   Every read of the power bench returned    serious  Reads alternate between the two words and    power: q_toggles (16 in every read) and the
      one word, so no Q bit toggled and the              every write inverts the stored word and      read, write and idle cycle energies from VDD
      odd data bits never changed.                       every D bit.                                 and VDDA. Breakdown by block outside CI
                                                                                                      (make power-breakdown).
R13   The high-side bitline floated in a write  moderate A PMOS held the high side at first. The six-  written_node: written node at the word-line
      and a flipping cell pulled it to 0.42 V,           device write driver leaves it floating       fall, at least 90 % of VDDA over 30 samples at
      so the written one stood low.                      again, and with the present bitcell it       every corner; high_side_min_mv printed.
                                                         stays above 0.98 V, with the written node
                                                         within 0.01 % (run c7_wd_wm, schematic).
R14   A nominal split of 150 to 250 mV cannot   serious  Large split kept, word line ends at DONE.    bitline_split, sense_errors; the split bench
      be reached after the replica trip.                                                              prints the trip-to-SAE delay.
R15   The leakage budget did not close.         serious  Three-bit sequencer without release          pd_leakage (met with the levers of section
                                                         flip-flops, 80 um by 0.5 um header,          5 and the sequencer note); leakage prints
                                                         periphery n-wells on VDD.                    array, header, always-on and the bitline
                                                                                                      levels asleep; kit cell table.
R16   CI time could not meet its budget.        serious  Benches from their operating point with      CPU table of the CI run printed by .ci/run
                                                         guessed nodes, checkerboard in two passes,   and kept in the simulation time note (145.5
                                                         settings per bench, write driver and output  and 154.9 against 200 in the CI runs of
                                                         latch of fewer devices.                      commits 89a0d28 and f712399, section 10).
R17   A wake by RST_N expected the first edge   moderate The case expects the first edge refused and  wake_reset_errors; vddp_at_clamp_pct
      after release to be accepted.                      later edges accepted.                        printed after a one-period RST_N pulse.
R18   The power levers could not reach the      moderate Data registers clocked only in writes,       power (met with the levers of the power
      goal.                                              sense nodes isolated during writes.          breakdown note, sections 7 and 8).
===== ========================================= ======== ============================================ =============================================

4 Findings on the model, the sequencer views and the pin timing
================================================================

The model, the sequencer's logic bench, reset test and flow, and the timing
at the pins were reviewed before they were built, against the project as it
stood with the array drawn and signed off. The findings below carry the run or
row that covers each.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
R19   The model bench with a whole-macro        serious  The model's transistor run is one read of    CPU table of the CI run against 200 CPU
      access run at five corners, its planted            row 15 after the opposite word, three        minutes in all and 20 for the longest run
      fault at five corners, the logic runs              periods long, and the model's planted fault  (simulation time note).
      and the flow would take CI past 120                is caught by a row at typical only.
      minutes on 2 cores.
R20   Block runs that leave out a neighbour     serious  Every block run keeps its real neighbours    model_error at every corner; the model bench
      make the model fast: C_rbl without the             as loads, C_rbl and C_bl come from charge    prints each parameter beside the access.
      detector and control wiring, t_sae into            runs of the extracted array with the timing
      3 fF instead of the 16 columns.                    control and column periphery attached.
R21   PD and RST_N reach only the sequencer,    serious  PD and RST_N timing searched through the     Pin timing note; flow slack at slow and fast
      whose clock comes through the clock gate           power control, the flow's clock carries the  with hold checked; logic bench case with PD
      about 0.15 ns late, so a hold window               clock gate delay as latency and the          rising just outside the hold window after
      taken from the input path is wrong and PD          smallest input delays equal the hold and     edge m+1.
      rising right after edge m+1 could give             removal times.
      SLEEP with CLAMP released.
R22   The stock flow buffers every port and     serious  The flow takes the project's synthesised     flow: uncovered_cells, the routed netlist's
      runs its own synthesis, so the routed              netlist and buffers no port.                 cells that no transistor bench simulates,
      sequencer holds cells that the leakage                                                          limit 0; reset test on the routed netlist.
      bench never saw.
R23   A model that makes every PD change inside moderate Awake, setup and hold violations make the    logic bench directed cases; reset test.
      the flip-flops' window X fails its own             taken value X; asleep, a PD fall inside the
      edge table asleep, and an X on RST_N               clock gate's window wakes on that edge or
      vanishes in the else branch of the reset.          the next, both accepted; RST_N at X or
                                                         inside recovery and removal makes the state
                                                         X.
===== ========================================= ======== ============================================ =============================================

5 Findings on the power and leakage levers
==========================================

The levers that brought power and power-down leakage inside their limits
raised the findings below while they were built. Each carries the run or row
that covers it.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
R24   Data latches open in the low phase of a   serious  The latch enable waits for WEN and WEN       back_to_back_writes in the access bench:
      write could pass the next word to the              delayed by two delay cells, so the latches   row 9 written twice, then row 10, every D
      write drivers while the word line of the           open only after the write drivers and the    bit changing, both read back, at every
      write was still up.                                word line have let go.                       corner.
R25   The latches flipping during the bitline   moderate The same delayed enable (failure note on     vddp_drop at every corner in the access
      restore deepened the VDDP dip to 5.58 %            the data latches and the restore dip).       bench.
      at fast.
R26   Operating-point guesses that name a       moderate Guesses regenerated after every renamed or   make nodesets and make model-nodesets, with
      removed instance stop ngspice, so a                removed instance (failure note on stale      the files cut to their headers first.
      renamed cell breaks the awake, asleep              guesses).
      and leakage benches.
R27   A smaller sense amplifier foot latched    serious  Foot kept at 1.2 um while the input pair,    bitline_split and sense_errors over 30
      late at slow (failure note on the sense            load pair, isolation and drivers shrink.     samples at every corner; the split bench's
      amplifier shrink).                                                                              loads of the other columns follow the gates.
R28   The slower clock gate of long off         moderate The gate window is searched with a 2 ns      Pin timing note; wakeup at every corner.
      devices wakes on the next edge for a PD            bracket and published; waking on the next
      fall 0.8 ns before an edge at slow.                edge is allowed (architecture, section
                                                         4.3).
R29   An output latch of NMOS stacks on a       serious  An NMOS gated by CLAMP holds the set input   An operating point of the latch and one sense
      cross-coupled pair kept Q high when                low, so the clamp wins with SAE high         amplifier at five corners (failure note on the
      CLAMP rose while SAE was high.                     (16 devices a latch).                        output latch of 15 devices). No bench raises
                                                                                                      CLAMP inside a read.
===== ========================================= ======== ============================================ =============================================

6 Findings on the signed-off macro
==================================

The signed-off macro was read as built and its benches rerun in altered
copies. The findings below carry the fix and the row or run that covers each.

===== ========================================= ======== ============================================ =============================================
Id    Failing case                              Severity Fix                                          Test or run
===== ========================================= ======== ============================================ =============================================
R30   Asleep at fast, 85 C, with every input    serious  The data latch takes D on a clocked          pd_leakage as the worse of every input pin
      pin high, the data latch's pass-gate PMOS          inverter, so every D pin reaches only gates, low and high, with the pins' current counted
      fed the collapsed VDDP from the D pins:            and its keeper is a clocked inverter from Q  (382.4 nA, run in_leak_new); vddp_asleep (4.2
      16,566 nA in all, 16,114 nA from the               (10 devices). A, CE and WE reach only kit    mV) and input_pin_current (3.6 nA), fast, 85
      pins, VDDP at 1.017 V (run in_leak_old).           gates, PD and RST_N only the always-on       C.
                                                         domain.
R31   The write-margin bench lumped 25 fF to    serious  The pair is shielded (R32), and the bench    write_failures and written_node, 30 samples
      ground on each bitline, with no pair               runs the drawn column: 16 cells, the slice   at every corner, with the high side printed
      capacitance and no other cells. With 8.1           loads of the extraction and the row's 15     (run bl8_wm).
      fF between BL and BLB the high side fell           other cells. The high side stays at 928 mV
      to 0.52 V at fs.                                   or more and the written node at 97.3 % or
                                                         more, so no keeper is needed.
R32   BL and BLB coupled by 8.1 fF against      moderate A VSS Metal2 line between BL and BLB of      bitline_swing of the array alone (148.1 mV at
      about 13 fF each to ground, so the high            every column, 0.4 um from each, and the      slow, run bl8_array_run); the split bench
      bitline fell 0.29 V with the low one in            replica bitline lengthened beside a VSS line prints the lowest high bitline of each read
      every read at sf.                                  to keep its swing. BL to BLB is now 0.16 fF. (1.085 V at sf, run mg_split).
R33   The split was judged at BL and BLB, while serious  The pair shield and the shorter word-line    split_inputs at least 100 mV and sense_winner
      the amplifier sees SN and SNB through two          end raise the bitline split, and a foot      at least 600 mV, 30 samples at every corner
      PMOS in series. At sf the input split was          precharge keeps the input pair off until SAE (split bench); sense_offset and
      83.7 mV against 162.4 mV at the bitlines           so that it no longer ties SN to SNB. The     sense_offset_sigma, 100 samples at every
      (run me_split_base30), and the offset was          levers run before the shield are in the      corner (offset bench).
      scaled from area.                                  failure note on the input split.
R34   The word line fell 0.33 ns after DONE at  moderate WLEN_N is a NAND2 of wlen and done_n, so     read_flips, the cells of the read row checked
      sf and 0.43 ns at slow, while the read             DONE raises it two stages earlier: 268 ps at after each read, 30 samples at every corner;
      cell sat on a high bitline pulled below            sf and 345 ps at slow.                       DONE to word line in copies of the split deck
      its node.                                                                                       (runs bl8_wl_sf and bl8_wl_slow).
R35   The model let a refused access write X    serious  READY and CLAMP, taken at the edge, act      model_cases, 28 directed cases in the RTL and
      over the array: asleep, CE raised and A            after the window rules; the sequencer sees   the synthesised view: 11 of 56 runs fail on
      changed inside the hold window made the            an RST_N release delayed as it sees the      the old model (run mc_old), 0 on the new;
      address X. A release of RST_N just after           clock; an unknown state is held until RST_N  planted fault model_refusal_order.
      removal stepped the sequencer.                     is asserted again.
R36   The flow gave PD and RST_N a fixed        serious  Largest input delay is the period less the   slack_slow and slack_fast (0.0030 and 0.0416
      largest input delay of 3 ns, so their              guarded setup or recovery, the source        ns, run fl_final); flow_uncovered_cells.
      setup and recovery were never checked,             latency carries the 5 % derate, and the
      and the derate left the clock gate's               synthesised cells are kept from resizing. PD
      latency untouched.                                 setup at slow read -0.007 ns, so its guard
                                                         band grew to 60 ps.
R37   The pin-timing input deck loaded each     moderate The input registers are one subcircuit,      Pin-timing input searches at slow and fast
      data latch output with 6 fF and held its           instanced by the top level and by the pin    (run pv_inputs2), with model/pin_timing.svh
      own copy of the input registers. Into the          deck, which carries the 16 columns as the    and flow/pin_timing.tcl regenerated.
      real load the old latch's D setup at slow          latch load.
      grew by 59 ps.
R38   Nothing judged params_stale_pct, so       moderate A row on the stale share at every corner,    model_params_stale, at most 1 % at every
      committed model parameters could drift             and the model document's tables typed from   corner; it read 2.1 to 3.3 % once the data
      from the netlists.                                 the model runs.                              latch changed, before make model-params.
R39   The datasheet's tables were older than    serious  The figure tables of the datasheet and the   tests/test_datasheet_tables.py, whose
      the runs, its read and write section               README are typed by                          document test fails when a table differs from
      described data flip-flops, its wake-up             tools/datasheet_tables.py from the record of the generator's output.
      bound left out the gate window, and its            a CI run in doc/runs, and sections 3.1, 3.2
      open items said CI was over budget.                and 9 are rewritten.
R40   The row model_access_typ was justified by minor    The row's reason and the model document say  model_access_typ; the model document, section
      the 1.5 ns access goal, which the slow             that the goal is held at typ only and that   9.
      corner misses at 2.2 ns.                           slow misses it.
R41   VDDP sags 6.8 to 8.7 % during reads, by   moderate A MIM capacitor of 1.8 pF on VDDP, to be     vddp_drop (restore after a write) at every
      the access bench's own vddp_any_drop_pct,          drawn over the column strip. It holds the    corner; the row over every cycle of the
      which no row judges.                               restore after a write at fast to 4.40 % (run access bench is not yet written and comes
                                                         mg2_access_fast) on the shielded array; the  with the drawn column strip.
                                                         drop over every cycle is still 7.9 %.
R42   CLK held high asleep, pins high: 385.9    minor    Narrower Q and latch clamps, stacked NAND    pd_leakage over six macros, CLK running or
      nA against 384 (run lk_old).                       enable in the clock gate.                    held (382.8 nA, run lk_fix2).
===== ========================================= ======== ============================================ =============================================

Three items noted beside these findings are covered as well. The power bench
reads back every word that it writes, each read returning the row written one
access before (power_read_back, run in_pow_new2). The pin-timing deck
instances the top level's input registers as one subcircuit (R37). The wake
bench drops PD 0.40 ns before the edge of the clock source, inside the clock
gate's window, so that edge refuses it and the next one wakes the macro
(wakeup at every corner, run in_wake_all).
