=====================================================
Power-down leakage over its limit with CLK held
=====================================================

Asleep at fast, 1.32 V, 85 C, with CLK held high and A, CE, WE and every D
pin high, the macro drew 385.9 nA against the specification's 384 nA (run
lk_old, leakage bench with six sleeping macros, extracted array, schematic
periphery). With CLK held low and the pins high it drew 384.9 nA, and with
CLK held high and the pins low 384.2 nA. The leakage bench had held the pins
high only with CLK running, where the same macro read 382.4 nA.

Cause: the array takes 256.6 nA from VDDA and the header channel 18.6 nA, so
the always-on side had about 5 nA left. Two parts of it were not in any
leakage budget. The first is gate current. SLEEP and CLAMP sit at VDD asleep
and drive 73 NMOS gates whose channels are at VSS, and at this corner an
inverted thin-oxide gate draws about 2 nA for each square micrometre. SLEEP
drew 3.1 nA, 1.9 nA of it into the 16 Q clamps (0.5 um), and CLAMP drew
3.1 nA, 1.7 nA of it into the CLAMP devices of the 16 output latches. The
second is the clock gate's NAND of CLK and enable. With CLK high only its
enable device was off, a single 0.8 um NMOS, which leaked 1.3 nA against
0.3 nA for the stack of two with CLK low. These figures are device currents
of two copies of the bench with one macro each, pins high and CLK held high
or low, which were not kept.

Why the bench passed: it held the pins high only with CLK running, and with
CLK running the same macro read 2.5 to 3.6 nA below the held levels. The
pins held high add their gate current, 3.8 nA in all, 0.2 nA of it from a
held CLK.

Fix: three changes of the periphery, in one run (lk_fix2).

- The Q clamp is 0.15 um wide in place of 0.5 um. It only holds Q low
  against the gate current of the load.
- The CLAMP device on qi in the output latch is 0.15 um in place of 0.3 um.
  It only fights the weak pull-up of qi. The device on snb_low stays at
  0.3 um, because it must keep the set stack off against a 0.2 um PMOS.
- The enable side of the clock gate's NAND is two 1.4 um devices in series
  in place of one of 0.8 um, so that CLK high leaves a stack of two off.
  Their series drive equals the old device, and GCLK rises within 0.5 ps of
  the old gate at slow and fast (runs of the gate with its flip-flop and
  latch loads, not kept).

The worst case then draws 382.8 nA with CLK held high and the pins high, and
382.4 nA with CLK held low (run lk_fix2). The always-on side fell from
106.9 to 103.8 nA, and the array and the header did not change. In the copy
with one macro, SLEEP and CLAMP now drive 3.7 nA of gate current in place of
6.1 nA. No device of
the bitcell was changed, so the read SNM crossing at ff, 1.08 V, 85 C keeps
its 92.9 mV.

The six macros of the new bench do not reach their operating point together
from their .ic lines. Unguided, the run was still in gmin stepping at the
30-minute time-out (run lk_bench6), and the guesses of a plain operating
point, which ignores .ic lines, did not help either (run lk_fix1g, stopped
after 20 minutes). tools/make_nodeset.py now cuts the deck at the shared
driver nets (``--parts vdrv clk_in``) and solves each macro alone at the
start of a transient, where its .ic lines hold, in about a minute each. With
those guesses the bench takes 8 CPU minutes.

The kit cell leakage table also read the clock gate before it settles. The
falling enable pushes the gate's stack nodes below VSS, and they take
microseconds to recover, so the window from 30 to 40 ns gave 6.4 nA for the
old gate and 8.4 nA for the new one. benches/cell_leakage.sp now also
averages from 1.9 to 2 us, where the new gate draws 3.2 nA asleep with CLK
low and with CLK high (``make cell-leakage``). The old gate settles at 3.2 nA
with CLK low and 4.0 nA with CLK high (a copy of that deck with the two gates
alone, not kept).
