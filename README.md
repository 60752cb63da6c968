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

Every figure below is from the CI run of commit f712399 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME, `signoff run` on both configurations, SIGNOFF PASS for sram16x16 and for sram_array). The array is the extracted layout in every macro bench, and the periphery is schematic. Rows with samples give the worst of 30 mismatch samples. The model row compares the real-number model, run in Icarus on parameters from block simulations at the same corner, with a whole-macro transistor read.

| Row | Limit | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read access CLK to Q, extracted array (ns) | at most 4 | 1.37 | 2.20 | 0.89 | 1.67 | 1.79 | met |
| Bitline split at SAE (mV) | at least 100 | 220 | 170 | 267 | 162 | 218 | met |
| Sense errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read SNM at 1.08 V, bitcell schematic (mV) | at least 100 | 156 | 168 | 146 | 200 | 106 | met |
| Wake-up to first correct data (ns) | at most 40 | 31.0 | 31.8 | 30.6 | 31.4 | 31.4 | met |
| Power-down leakage, fast, 1.32 V, 85 C (nA) | at most 384 |  |  | 379 |  |  | met |
| Power at 100 MHz, every Q and D toggling (uW) | at most 250 | 225 |  |  |  |  | met |
| Model access against extracted transistors (%) | at most 10 | 0.23 | 0.84 | 0.95 | 0.05 | 1.04 | met |
| Retention at 0.8 V, wrong bits (stretch) | 0 | 0 | 0 | 0 | 0 | 0 | stretch, met |

The sequencer's rows run once. The logic bench (the model in Icarus with the RTL and then with the synthesised netlist, 217 directed and 10,000 random edges) counts 0 failures, the reset test leaves 0 outputs unknown, and the stock OpenROAD flow routes the ten cells of the sequencer (three flip-flops, the READY latch and six gates placed by hand for low leakage) with 0 violations, a worst slack of 0.042 ns at slow and 0.048 ns at fast with a 5 % derate, and 0 cells that the transistor benches do not simulate. The project's own rows are given by corner in the datasheet, among them back-to-back writes with every D bit changing (0 wrong bits at every corner). The drawn array passes the kit's DRC and LVS and its bitline swing row in signoff/sram_array.toml (doc/array_layout.rst). The run took 154.9 CPU minutes of ngspice against the budget of 200, with no run longer than 8.1 minutes, and its table by bench is in doc/simulation_time.rst.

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
