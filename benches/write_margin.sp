* write_margin.sp  Write of both values into one sampled bitcell
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd_src  vdd_in  0 {vdd}
rvdd     vdd_in  vddp 1
vdda_src vdda_in 0 {vdda}
rvdda    vdda_in vdda 1

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
* The other 15 cells and 50 um of Metal2 are lumped into 25 fF on each
* bitline, which slightly overstates the load the driver sees.
xcell  bl blb wl vdda 0 bitcell
xpc    bl blb pre_n vddp vddp precharge
xwd    bl blb d wen vddp 0 write_driver
xsa    bl blb sae wen sn snb vddp 0 vddp sense_amp
xwl    wl_in wl vddp 0 wl_driver
xc_bl  bl  0 cparasitic c=25f
xc_blb blb 0 cparasitic c=25f
xc_wl  wl  0 cparasitic c=20f

* ------------------------------------------------------------------------------
* Stimulus, 100 ps edges through 200 ohm
* ------------------------------------------------------------------------------
* Cycle 1 writes a 1 into a cell set to 0, cycle 2 writes the 0 back. The
* word line is high for 1.5 ns, well short of a write phase at 100 MHz.
vpre  pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 4.6n {vdd} 4.7n 0 6n 0 6.1n {vdd} 9.6n {vdd} 9.7n 0)
vwen  wen_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0 6.2n 0 6.3n {vdd} 9.2n {vdd} 9.3n 0)
vdat  d_src   0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vwlin wl_src  0 pwl(0 0 2n 0 2.1n {vdd} 3.6n {vdd} 3.7n 0 7n 0 7.1n {vdd} 8.6n {vdd} 8.7n 0)
vsae  sae 0 0
rpre  pre_src pre_n 200
rwen  wen_src wen   200
rdat  d_src   d     200
rwlin wl_src  wl_in 200

.ic v(xcell.q)=0 v(xcell.qb)={vdda} v(bl)={vdd} v(blb)={vdd}

.control
* settings checked against gear at reltol 1e-4 with 5 ps steps, fs, 30 samples
* (simulation time, section 9)
option method=trap reltol=2e-4
save v(wl) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdda)
tran 5p 11n 0 50p uic

meas tran vdda_level find v(vdda) at=0.5n
meas tran q_after_write1 find v(xcell.q) at=5.5n
meas tran q_after_write0 find v(xcell.q) at=10.5n
meas tran bl_low_write1 find v(blb) at=3.5n
let half = 0.5*vdda_level
let write_failures = (q_after_write1 lt half) + (q_after_write0 gt half)
let write_bitline_low_mv = bl_low_write1*1000
print write_failures
print write_bitline_low_mv

* high side of each write and the written node as the word line falls (review R13)
meas tran high_side1 min v(bl) from=2n to=3.7n
meas tran high_side0 min v(blb) from=7n to=8.7n
meas tran written1 find v(xcell.q) when v(wl)=half fall=1
meas tran written0 find v(xcell.qb) when v(wl)=half fall=2
let high_side_min_mv = high_side1*1000
if high_side0 lt high_side1
  let high_side_min_mv = high_side0*1000
end
let written_node_pct = written1/vdda_level*100
if written0 lt written1
  let written_node_pct = written0/vdda_level*100
end
print high_side_min_mv
print written_node_pct

* flip time from the word line at half swing, only when both writes took
if write_failures = 0
  meas tran wl_rise1 when v(wl)=half rise=1
  meas tran wl_rise2 when v(wl)=half rise=2
  meas tran q_rise   when v(xcell.q)=half rise=1
  meas tran q_fall   when v(xcell.q)=half fall=1
  let flip1 = (q_rise - wl_rise1)*1e12
  let flip0 = (q_fall - wl_rise2)*1e12
  let write_time_ps = flip1
  if flip0 gt flip1
    let write_time_ps = flip0
  end
  print write_time_ps
end

* analysis time for the CPU table
rusage
.endc

.end
