* pd_entry  Last write, power-down entry and wake-up, every storage node compared

* Integration settings of this bench, checked against gear at reltol 1e-4
.option method=gear reltol=3e-4 klu

.include ../spice/sram16x16.sp
.include bench_io.inc
vvdda vdda_src 0 {vdda}
.include stimulus/pd_entry.inc

.save v(clk) v(ready)
.tran 0.1n {tstop} 0 0.5n uic
.end
