* checkerboard_inverse  Inverse checkerboard written over the checkerboard and read back

.include ../spice/sram16x16.sp
.include bench_io.inc

* Power-up over the first nanosecond with the cells set by .ic and uic,
* because the whole macro's operating point stalls in gmin stepping.
.param supply_start=0
vvdda vdda_src 0 pwl(0 0 1n {vdda})

* Trapezoidal integration stopped on node vdd at the power-up and at the
* header's turn-on, so the awake benches run gear at reltol 5e-4.
.option method=gear reltol=5e-4
.include stimulus/checkerboard_inverse.inc

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(clk) v(ready)
.tran 0.1n {tstop} 0 0.5n uic
.end
