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

Every figure below is from the sign-off run of commit 3200347 on 2026-12-26 (`make signoff` on both configurations in the development checkout, SIGNOFF PASS for sram16x16 with 40 of 40 rows and 4 of 4 faults, and for sram_array), typed by tools/datasheet_tables.py from its record in doc/runs/sram16x16.csv. The array is the extracted layout in every macro bench, and the periphery is schematic with estimated wire loads. The split bench runs a schematic column slice loaded by the capacitance of the extraction, and the read SNM row the bitcell schematic. Rows with samples give the worst sample at each corner. The model row compares the real-number model, run in Icarus on parameters from block simulations at the same corner, with a whole-macro transistor read.

<!-- table-start: readme_rows -->

| Row | Limit | Source | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|---|
| Checkerboard at typical, wrong bits | 0 | extracted array | 0 |  |  |  |  | met |
| Checkerboard at every corner, wrong bits | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | met |
| Read access, CLK to Q (ns) | at most 4 | extracted array | 1.39 | 2.24 | 0.91 | 1.72 | 1.80 | met |
| Bitline split at SAE (mV) | at least 100 | schematic slice | 405.4 | 324.8 | 467.8 | 306.4 | 403.0 | met |
| Sense errors | 0 | schematic slice | 0 | 0 | 0 | 0 | 0 | met |
| Read SNM at 1.08 V (mV) | at least 100 | schematic cell | 155.8 | 168.1 | 146.3 | 200.3 | 106.0 | met |
| Wake-up to first correct data (ns) | at most 40 | extracted array | 31.7 | 32.5 | 31.2 | 32.0 | 32.0 | met |
| Power-down leakage, 1.32 V, 85 C (nA) | at most 384 | extracted array |  |  | 382.8 |  |  | met |
| Power at 100 MHz, every Q and D toggling (uW) | at most 250 | extracted array | 237.5 |  |  |  |  | met |
| Model access error (%) | at most 10 | model, extracted | 0.42 | 0.24 | 1.11 | 0.27 | 1.00 | met |
| Retention at 0.8 V, wrong bits | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | stretch, met |
| Logic bench, failed checks | 0 | model | 0 |  |  |  |  | met |
| Reset test, unknown outputs | 0 | RTL, netlist | 0 |  |  |  |  | met |
| Flow violations | 0 | routed netlist | 0 |  |  |  |  | met |
| Worst slack at slow, 5 % derate (ns) | at least 0 | routed netlist | 0.003 |  |  |  |  | met |
| Worst slack at fast, 5 % derate (ns) | at least 0 | routed netlist | 0.042 |  |  |  |  | met |

<!-- table-end: readme_rows -->

The logic bench runs the model in Icarus with the RTL and then with the synthesised netlist, and the reset test leaves no output unknown. The stock OpenROAD flow routes the ten cells of the sequencer (three flip-flops, the READY latch and six gates placed by hand for low leakage) with a 5 % derate. The project's own rows are given by corner in the datasheet, among them the split at the sense amplifier's inputs, its simulated offset, the cells of the read row after each read, the sleeping macro with CLK running or held at either level and every input pin low or high, and a model bench of directed cases for every unknown-value rule. The drawn array, with a VSS line shielding each bitline pair, passes the kit's DRC and LVS and its bitline swing row in signoff/sram_array.toml (doc/array_layout.rst). The CI run of commit 08e5d88 (`.ci/run` on a clean clone with an empty HOME, 1,897 s, SIGNOFF PASS for both configurations) gave the same figure in every row and corner. It took 220.1 CPU minutes of ngspice on 8 cores, and the sign-off run 208.1, over the budget of 200, which stands on the pending list; the longest run, a checkerboard pass, took 10.4 minutes against 20 (simulation time note, section 12).

## 3 Use

The project needs the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | synthesis of the sequencer |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| OpenROAD flow scripts with OpenROAD, OpenSTA and KLayout | the sequencer's flow |
| Python 3 with pytest | measurements, generators and their tests |
| Python 3 with matplotlib | `make plots` only, outside CI |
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
| model/ | Real-number model, its parameters by corner and the pin timing it checks |
| flow/ | The sequencer's OpenROAD configuration and its script |
| benches/ | ngspice decks, their stimulus generator and its output |
| tools/ | Python measurements and netlist scripts, with tests in tests/ |
| signoff/ | Configuration, the copied limits file, the pending list |
| doc/ | Datasheet, design review table, design notes, plots |
