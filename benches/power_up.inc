* power_up.inc  Start of the awake benches, after bench_io.inc

* Both rails start at their value and the deck starts from its operating
* point, with the cells set by .ic and RST_N low, so the .tran takes no uic.
* A ramp from 0 V stopped trapezoidal integration on node vdd.
vvdda vdda_src 0 {vdda}

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/awake.inc
