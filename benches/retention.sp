* retention  Array supply lowered asleep, restored, woken, read and compared

* Integration settings of this bench, checked against gear at reltol 1e-4
.option method=gear reltol=3e-4 klu

.include ../spice/sram16x16.sp
.include bench_io.inc
.param vdda_retain=0.8
.include stimulus/retention.inc

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/asleep.inc

* starts from the operating point of the sleep state, so no uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(clk) v(pd) v(ready)
.tran 0.1n {tstop} 0 0.5n
.end
