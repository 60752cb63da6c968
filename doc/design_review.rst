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
