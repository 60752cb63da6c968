* snm.sp  Read butterfly of one bitcell
* ==============================================================================
* The loop is broken inside the one sampled cell, so both halves of the
* butterfly come from the same mismatch draw. Each forcing source is
* connected in turn by its series resistor. tools/snm.py reads snm_q.dat
* and snm_qb.dat and prints read_snm_mv.

* ------------------------------------------------------------------------------
* Read condition
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdda}
vwl    wl   0 {vdd}
vbl    bl   0 {vdd}
vblb   blb  0 {vdd}
xcell  bl blb wl vdda 0 bitcell

* ------------------------------------------------------------------------------
* Loop breakers
* ------------------------------------------------------------------------------
vsweep sweep   0 0
bq     force_q  0 v = v(sweep)*v(vdda)
bqb    force_qb 0 v = v(sweep)*v(vdda)
rq     force_q  xcell.q  1e12
rqb    force_qb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* q forced, qb answers
alter rq = 1e-3
dc vsweep 0 1 0.001
wrdata snm_q.dat v(xcell.q) v(xcell.qb)

* qb forced, q answers
alter rq = 1e12
alter rqb = 1e-3
dc vsweep 0 1 0.001
wrdata snm_qb.dat v(xcell.q) v(xcell.qb)

* analysis time for the CPU table
rusage
.endc

.end
