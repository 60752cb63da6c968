* reset_asleep  RST_N pulsed while asleep with PD high, macro returns to sleep

* Integration settings of this bench, checked against gear at reltol 1e-4
.option method=gear reltol=5e-4 klu

.include ../spice/sram16x16.sp
.include bench_io.inc
vvdda vdda_src 0 {vdda}
.include stimulus/reset_asleep.inc

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/asleep.inc

* starts from the operating point of the sleep state, so no uic
.save v(clk) v(pd) v(rst_n) v(ready) v(xdut.sleep) v(xdut.clamp) v(xdut.vddp)
.tran 0.1n {tstop} 0 0.5n
.end
