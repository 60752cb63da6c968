* write_margin.sp  Writes of both values on the drawn column
* ==============================================================================

.include ../spice/array_slice.sp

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
* Row 0 is written. The other 15 cells hold q low, so that their access
* devices leak the line that floats high in the write of a 1.
xcell    bl blb wl vdda 0 bitcell
xcell1   bl blb 0  vdda 0 bitcell
xcell2   bl blb 0  vdda 0 bitcell
xcell3   bl blb 0  vdda 0 bitcell
xcell4   bl blb 0  vdda 0 bitcell
xcell5   bl blb 0  vdda 0 bitcell
xcell6   bl blb 0  vdda 0 bitcell
xcell7   bl blb 0  vdda 0 bitcell
xcell8   bl blb 0  vdda 0 bitcell
xcell9   bl blb 0  vdda 0 bitcell
xcell10  bl blb 0  vdda 0 bitcell
xcell11  bl blb 0  vdda 0 bitcell
xcell12  bl blb 0  vdda 0 bitcell
xcell13  bl blb 0  vdda 0 bitcell
xcell14  bl blb 0  vdda 0 bitcell
xcell15  bl blb 0  vdda 0 bitcell
xpc      bl blb pre_n vddp vddp precharge
xwd      bl blb d wen vddp 0 write_driver
xsa      bl blb sae wen sn snb vddp 0 vddp sense_amp
xwl      wl_in wl vddp 0 wl_driver

* extracted wires of column 0 and word line 0
xwires bl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 sram_array_wires

* the other 15 cells of word line 0, on precharged bitlines
xrow1  vdda vdda wl vdda 0 bitcell
xrow2  vdda vdda wl vdda 0 bitcell
xrow3  vdda vdda wl vdda 0 bitcell
xrow4  vdda vdda wl vdda 0 bitcell
xrow5  vdda vdda wl vdda 0 bitcell
xrow6  vdda vdda wl vdda 0 bitcell
xrow7  vdda vdda wl vdda 0 bitcell
xrow8  vdda vdda wl vdda 0 bitcell
xrow9  vdda vdda wl vdda 0 bitcell
xrow10 vdda vdda wl vdda 0 bitcell
xrow11 vdda vdda wl vdda 0 bitcell
xrow12 vdda vdda wl vdda 0 bitcell
xrow13 vdda vdda wl vdda 0 bitcell
xrow14 vdda vdda wl vdda 0 bitcell
xrow15 vdda vdda wl vdda 0 bitcell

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

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
.ic v(xcell.q)=0 v(xcell.qb)={vdda} v(bl)={vdd} v(blb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdda} v(xcell2.q)=0 v(xcell2.qb)={vdda}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdda} v(xcell4.q)=0 v(xcell4.qb)={vdda}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdda} v(xcell6.q)=0 v(xcell6.qb)={vdda}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdda} v(xcell8.q)=0 v(xcell8.qb)={vdda}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdda} v(xcell10.q)=0 v(xcell10.qb)={vdda}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdda} v(xcell12.q)=0 v(xcell12.qb)={vdda}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdda} v(xcell14.q)=0 v(xcell14.qb)={vdda}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdda}
.ic v(xrow1.q)=0 v(xrow1.qb)={vdda} v(xrow2.q)={vdda} v(xrow2.qb)=0
.ic v(xrow3.q)=0 v(xrow3.qb)={vdda} v(xrow4.q)={vdda} v(xrow4.qb)=0
.ic v(xrow5.q)=0 v(xrow5.qb)={vdda} v(xrow6.q)={vdda} v(xrow6.qb)=0
.ic v(xrow7.q)=0 v(xrow7.qb)={vdda} v(xrow8.q)={vdda} v(xrow8.qb)=0
.ic v(xrow9.q)=0 v(xrow9.qb)={vdda} v(xrow10.q)={vdda} v(xrow10.qb)=0
.ic v(xrow11.q)=0 v(xrow11.qb)={vdda} v(xrow12.q)={vdda} v(xrow12.qb)=0
.ic v(xrow13.q)=0 v(xrow13.qb)={vdda} v(xrow14.q)={vdda} v(xrow14.qb)=0
.ic v(xrow15.q)=0 v(xrow15.qb)={vdda}

.control
* settings checked against gear at reltol 1e-4 with 5 ps steps at fs,
* 30 samples (bitcell and column sizing, section 5)
option method=trap reltol=2e-4
save v(wl) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdda) v(xcell1.q) v(xcell15.q)
tran 5p 11n 0 50p uic

meas tran vdda_level find v(vdda) at=0.5n
meas tran q_after_write1 find v(xcell.q) at=5.5n
meas tran q_after_write0 find v(xcell.q) at=10.5n
meas tran bl_low_write1 find v(blb) at=3.5n
let half = 0.5*vdda_level

* a write that upsets an unselected cell of the column fails as well
meas tran other_first find v(xcell1.q) at=10.5n
meas tran other_last find v(xcell15.q) at=10.5n
let other_flips = (other_first gt half) + (other_last gt half)
let write_failures = (q_after_write1 lt half) + (q_after_write0 gt half) + other_flips
let write_bitline_low_mv = bl_low_write1*1000
print write_failures
print other_flips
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
