* pd_entry  Last write, power-down entry and wake-up, every storage node compared

.include ../spice/sram16x16.sp
.include bench_io.inc
vvdda vdda_src 0 {vdda}
.include stimulus/pd_entry.inc

.save v(clk) v(ready)
.tran 0.1n {tstop} 0 0.5n uic
.end
