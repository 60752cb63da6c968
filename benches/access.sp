* access  Read access after the opposite word, Q held through a write, bitline droop and rail drop

* Integration settings of this bench, checked against gear at reltol 1e-4
.option method=trap reltol=3e-4 klu

.include ../spice/sram16x16.sp
.include bench_io.inc
.include power_up.inc
.include stimulus/access.inc

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(clk) v(ready) v(xdut.rwl) v(xdut.vddp)
.save v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.tran 0.1n {tstop} 0 0.5n
.end
