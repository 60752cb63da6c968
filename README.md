# sram16x16

sram16x16 is a single-port synchronous SRAM hard macro of 16 words by 16 bits for the level-one cache of a small processor. It is built on IHP SG13G2 with the thin-oxide sg13_lv devices only. One word is one row, so every access drives all 16 columns. A replica bitline, timed by capacitance ratioing, ends the word line and fires the sense amplifiers at a set bitline split. In power-down a PMOS header removes the periphery supply while the array keeps its data at full supply, and a synthesised sequencer on the always-on supply orders entry and wake-up.

## 1 Block diagram

```
            A[3:0] CE WE D[15:0]         CLK  PD RST_N
                 |                          |    |
          input flip-flops (VDDP)       sequencer (VDD) ---> READY
                 |                          | SLEEP  CLAMP
   +-------------+-------------+            |        |
   | row decoder | 16 x 16 array  | replica |   header -> VDDP
   | NOR + WL    | 6T, VDDA       | column  |        |
   | drivers,    +----------------+---------+   WL and Q clamps
   | clamps      | precharge + EQ | replica |
   |             | write drivers  | detect  |--> timing control
   |             | sense amps     |         |    (PRE_N WLEN SAE WEN)
   +-------------+-------+--------+---------+
                         Q[15:0]
```

## 2 Results

Every figure below is from transistor-level transients of the schematic netlists with estimated wire loads (no model and no extracted layout yet). They come from the CI run of commit d2ca4de on 2026-12-24 (`.ci/run` on a clean clone, `signoff run signoff/sram16x16.toml`), except the split rows, which come from `signoff sim signoff/sram16x16.toml split` after the operating-point fix of the split bench. Worst values over mismatch samples are given where a row has 30 samples.

| Row | Limit | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read access CLK to Q, schematic array (ns) | at most 4 | 1.31 | 2.11 | 0.86 | 1.62 | 1.71 | met on schematic, extracted row pending |
| Bitline split at SAE, worst of 30 (mV) | at least 100 | 484 | 389 | 546 | 344 | 491 | met |
| Sense errors, 30 samples | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read SNM at 1.08 V, worst of 30 (mV) | at least 100 | 165 | 177 | 156 | 208 | 117 | met |
| Wake-up to first correct data (ns) | at most 40 | 31.1 | 31.9 | 30.6 | 31.4 | 31.5 | met |
| Power-down leakage, fast, 85 C (nA) | at most 384 | | | 570 | | | missed, pending |
| Power at 100 MHz (uW) | at most 250 | 311 | | | | | missed, pending |
| Model access error (%) | at most 10 | | | | | | not built, pending |
| Retention at 0.8 V, wrong bits (stretch) | 0 | 0 | 0 | not finished in 30 min | 0 | 0 | stretch |

The project's own rows, which cover the design review's findings, are below.

| Row | Limit | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bitline droop, edge to word line after a write (mV) | at most 50 | 81 | 72 | 89 | 69 | 74 | missed, pending |
| VDDP drop during the restore after a write (%) | at most 5 | 5.7 | 4.9 | 6.5 | 5.0 | 5.6 | missed, pending |
| Q bits moved while the inverse is written | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Failed writes, 30 samples | 0 | 0 | 0 | 0 | 0 | 0 | met |
| VDDP at the wake request (mV) | at most 100 | 9 | 22 | 13 | 28 | 9 | met |
| Wake by RST_N, wrong bits | 0 | 0 | | | | | met |
| Entry and wake, storage nodes changed | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Sleep current, CLK running less CLK low (nA) | at most 5 | | | 0.007 | | | met |
| RST_N asleep with PD high, back to sleep (ns) | at most 50 | 30.0 | | | | | met |

The whole CI run took 4,842 s of wall time on 8 cores. The typical checkerboard took 55 CPU minutes in that run (about 3,800 MOSFETs, most of the time in PSP device evaluation); section 7 of the datasheet gives the record.

## 3 Use

The project needs the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | synthesis of the sequencer |
| Icarus Verilog | the sequencer reset test, when it is built |
| Python 3 with pytest | measurements, generators and their tests |
| signoff | the project's sign-off |

Two commands do all the work on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every netlist from source and runs the checkerboard at the typical corner |
| `make check` | builds everything, runs the tests, and runs `signoff run` on each configuration in signoff/ |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `.ci/run` prints. Each bench can be run alone at one corner with `signoff sim signoff/sram16x16.toml BENCH --corner typ`.

## 4 Files

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and the project's xschemrc |
| spice/ | Hand-written levels above the leaves, the array and its script, wire loads |
| rtl/ | Sequencer and its synthesis script |
| benches/ | ngspice decks, their stimulus generator and its output |
| tools/ | Python measurements and netlist scripts, with tests in tests/ |
| signoff/ | Configuration, the copied limits file, the pending list |
| doc/ | Datasheet, design review table, design notes, plots |
