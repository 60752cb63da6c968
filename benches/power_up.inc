* power_up.inc  Start of the awake benches, after bench_io.inc

* Power-up over the first nanosecond with the cells set by .ic and uic,
* because the whole macro's operating point stalls in gmin stepping.
.param supply_start=0
vvdda vdda_src 0 pwl(0 0 1n {vdda})

* Trapezoidal integration stopped on node vdd at the power-up and at the
* header's turn-on, so the awake benches run gear at reltol 5e-4.
.option method=gear reltol=5e-4
