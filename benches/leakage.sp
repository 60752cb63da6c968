* leakage  Sleep current of the whole macro, CLK running or held, input pins low or high

* Runs at gear, reltol 1e-4. Looser settings move the clock's share, a
* difference of two currents of 460 nA, by 1.6 to 2.2 nA.
.option method=gear reltol=1e-4 klu

.include ../spice/sram16x16.sp
.include stimulus/leakage.inc

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/leakage.inc

vdrv vdrv 0 {vdd}

* clock, 100 MHz, to the buffers of the macros with CLK running
vclk_in clk_in 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)

* starts from the operating point of the sleep state, so no uic
.tran 0.1n {tstop} 0 0.5n
.end
