* split.sp  Bitline split at sense enable, one column pair and replica
* ==============================================================================

.include ../spice/array_slice.sp
.include ../spice/timing_control.sp
.include ../build/xschem/predecoder.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_amp.spice
.include ../build/xschem/dout_latch.spice

* ==============================================================================
* Supplies and clock
* ==============================================================================
vsupply   vdd_source  0           {vdd}
rsupply   vdd_source  vddp        0.5
vsupplya  vdda_source 0           {vdda}
rsupplya  vdda_source vdda        0.5
vclamp    clamp       0           0

vclock    clock_source 0 PWL(0 0 1n 0 1.06n {vdd})
rclock    clock_source clock 100
xclkbuf   clkp clock vddp 0 sg13g2_buf_2
* spine wire, the clock pins of the two address flip-flops not in this slice
* and the data latch gate
xc_spine  clkp 0 cparasitic c=8f
xc_ffclk  clkp 0 cparasitic c=10.5f

* ==============================================================================
* Input flip-flops, a read of row 3 after reset
* ==============================================================================
vreset    reset_n 0 PWL(0 0 0.3n 0 0.36n {vdd})
vce       ce      0 {vdd}
vwe       we      0 0
va        a       0 {vdd}
xffce     ce_q clkp ce reset_n vddp 0 sg13g2_dfrbpq_1
xffwe     we_q clkp we reset_n vddp 0 sg13g2_dfrbpq_1
xffa0     a_q0 clkp a  reset_n vddp 0 sg13g2_dfrbpq_1
xffa1     a_q1 clkp a  reset_n vddp 0 sg13g2_dfrbpq_1
xc_ce     ce_q 0 cparasitic c=6f
xc_we     we_q 0 cparasitic c=6f
xc_a0     a_q0 0 cparasitic c=6f
xc_a1     a_q1 0 cparasitic c=6f

* ==============================================================================
* Decoder path of the accessed row and of row 0, selected before the edge
* ==============================================================================
xpre      a_q0 a_q1 low0_n low1_n low2_n low3_n vddp 0 predecoder
xnor3     low3_n 0 wlen_n select3 vddp 0 row_nor
xdrv3     select3 wl3 vddp 0 wl_driver
xclamp3   wl3 clamp 0 wl_clamp
xnor0     low0_n 0 wlen_n select0 vddp 0 row_nor
xdrv0     select0 wl0 vddp 0 wl_driver
xclamp0   wl0 clamp 0 wl_clamp
* wire and the three other row_nor inputs on each predecode line
xc_low0   low0_n 0 cparasitic c=11f
xc_low1   low1_n 0 cparasitic c=11f
xc_low2   low2_n 0 cparasitic c=11f
xc_low3   low3_n 0 cparasitic c=11f
* row 0 carries the gates of its 16 cells
xc_wl0    wl0 0 cparasitic c=8f
* WLEN_N wire and 15 deselected row_nor inputs
xc_wlen   wlen_n 0 cparasitic c=6f
xc_wlnor  wlen_n 0 cparasitic c=19f

* ==============================================================================
* Timing control and replica column
* ==============================================================================
xtiming   clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vddp 0 timing_control
xtiming_wires clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vddp 0 timing_control_wires
xreplica  rbl rwl vdda 0 replica_column

* ==============================================================================
* Two columns, column 0 reads a 0 and column 1 reads a 1
* ==============================================================================
xcell0_0   bl0 blb0 0   vdda 0 bitcell
xcell0_1   bl0 blb0 0   vdda 0 bitcell
xcell0_2   bl0 blb0 0   vdda 0 bitcell
xcell0_3   bl0 blb0 wl3 vdda 0 bitcell
xcell0_4   bl0 blb0 0   vdda 0 bitcell
xcell0_5   bl0 blb0 0   vdda 0 bitcell
xcell0_6   bl0 blb0 0   vdda 0 bitcell
xcell0_7   bl0 blb0 0   vdda 0 bitcell
xcell0_8   bl0 blb0 0   vdda 0 bitcell
xcell0_9   bl0 blb0 0   vdda 0 bitcell
xcell0_10  bl0 blb0 0   vdda 0 bitcell
xcell0_11  bl0 blb0 0   vdda 0 bitcell
xcell0_12  bl0 blb0 0   vdda 0 bitcell
xcell0_13  bl0 blb0 0   vdda 0 bitcell
xcell0_14  bl0 blb0 0   vdda 0 bitcell
xcell0_15  bl0 blb0 0   vdda 0 bitcell
xpc0      bl0 blb0 pre_n vddp vddp precharge
xwd0      bl0 blb0 0 wen vddp 0 write_driver
xsa0      bl0 blb0 sae wen sn0 snb0 vddp 0 vddp sense_amp
xdl0      sn0 snb0 sae clamp q0 vddp 0 dout_latch
xc_q0     q0 0 cparasitic c=10f

xcell1_0   bl1 blb1 0   vdda 0 bitcell
xcell1_1   bl1 blb1 0   vdda 0 bitcell
xcell1_2   bl1 blb1 0   vdda 0 bitcell
xcell1_3   bl1 blb1 wl3 vdda 0 bitcell
xcell1_4   bl1 blb1 0   vdda 0 bitcell
xcell1_5   bl1 blb1 0   vdda 0 bitcell
xcell1_6   bl1 blb1 0   vdda 0 bitcell
xcell1_7   bl1 blb1 0   vdda 0 bitcell
xcell1_8   bl1 blb1 0   vdda 0 bitcell
xcell1_9   bl1 blb1 0   vdda 0 bitcell
xcell1_10  bl1 blb1 0   vdda 0 bitcell
xcell1_11  bl1 blb1 0   vdda 0 bitcell
xcell1_12  bl1 blb1 0   vdda 0 bitcell
xcell1_13  bl1 blb1 0   vdda 0 bitcell
xcell1_14  bl1 blb1 0   vdda 0 bitcell
xcell1_15  bl1 blb1 0   vdda 0 bitcell
xpc1      bl1 blb1 pre_n vddp vddp precharge
xwd1      bl1 blb1 0 wen vddp 0 write_driver
xsa1      bl1 blb1 sae wen sn1 snb1 vddp 0 vddp sense_amp
xdl1      sn1 snb1 sae clamp q1 vddp 0 dout_latch
xc_q1     q1 0 cparasitic c=10f

* the other 14 cells of row 3, their bitlines held by the precharge
xcell2_3 vdda vdda wl3 vdda 0 bitcell
xcell3_3 vdda vdda wl3 vdda 0 bitcell
xcell4_3 vdda vdda wl3 vdda 0 bitcell
xcell5_3 vdda vdda wl3 vdda 0 bitcell
xcell6_3 vdda vdda wl3 vdda 0 bitcell
xcell7_3 vdda vdda wl3 vdda 0 bitcell
xcell8_3 vdda vdda wl3 vdda 0 bitcell
xcell9_3 vdda vdda wl3 vdda 0 bitcell
xcell10_3 vdda vdda wl3 vdda 0 bitcell
xcell11_3 vdda vdda wl3 vdda 0 bitcell
xcell12_3 vdda vdda wl3 vdda 0 bitcell
xcell13_3 vdda vdda wl3 vdda 0 bitcell
xcell14_3 vdda vdda wl3 vdda 0 bitcell
xcell15_3 vdda vdda wl3 vdda 0 bitcell

* array wire loads, bitlines 0 and 1, word line 3 and the replica
xarray_wires bl0 bl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blb0 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 wl3 0 0 0 0 0 0 0 0 0 0 0 0 rwl rbl vdda 0 sram_array_wires

* column wires of SAE, WEN, PRE_N and the gates of the other 14 columns;
* SAE: 3.75 um of gate a column (sense amplifier 2.55 um, output latch 1.2 um),
* 125 fF scaled from 5.8 um; WEN: 4.2 um a column (two 1.5 um write devices,
* 1.2 um of sense amplifier isolation), 105 fF scaled from 3.8 um
xc_sae    sae   0 cparasitic c=10f
xc_wen    wen   0 cparasitic c=10f
xc_pre    pre_n 0 cparasitic c=10f
xc_saecol sae   0 cparasitic c=81f
xc_wencol wen   0 cparasitic c=116f
xc_precol pre_n 0 cparasitic c=25f

* ==============================================================================
* Stored data
* ==============================================================================
.ic v(xcell0_0.q)={vdda} v(xcell0_0.qb)=0
.ic v(xcell1_0.q)=0 v(xcell1_0.qb)={vdda}
.ic v(xcell0_1.q)={vdda} v(xcell0_1.qb)=0
.ic v(xcell1_1.q)=0 v(xcell1_1.qb)={vdda}
.ic v(xcell0_2.q)={vdda} v(xcell0_2.qb)=0
.ic v(xcell1_2.q)=0 v(xcell1_2.qb)={vdda}
.ic v(xcell0_3.q)=0 v(xcell0_3.qb)={vdda}
.ic v(xcell1_3.q)={vdda} v(xcell1_3.qb)=0
.ic v(xcell0_4.q)={vdda} v(xcell0_4.qb)=0
.ic v(xcell1_4.q)=0 v(xcell1_4.qb)={vdda}
.ic v(xcell0_5.q)={vdda} v(xcell0_5.qb)=0
.ic v(xcell1_5.q)=0 v(xcell1_5.qb)={vdda}
.ic v(xcell0_6.q)={vdda} v(xcell0_6.qb)=0
.ic v(xcell1_6.q)=0 v(xcell1_6.qb)={vdda}
.ic v(xcell0_7.q)={vdda} v(xcell0_7.qb)=0
.ic v(xcell1_7.q)=0 v(xcell1_7.qb)={vdda}
.ic v(xcell0_8.q)={vdda} v(xcell0_8.qb)=0
.ic v(xcell1_8.q)=0 v(xcell1_8.qb)={vdda}
.ic v(xcell0_9.q)={vdda} v(xcell0_9.qb)=0
.ic v(xcell1_9.q)=0 v(xcell1_9.qb)={vdda}
.ic v(xcell0_10.q)={vdda} v(xcell0_10.qb)=0
.ic v(xcell1_10.q)=0 v(xcell1_10.qb)={vdda}
.ic v(xcell0_11.q)={vdda} v(xcell0_11.qb)=0
.ic v(xcell1_11.q)=0 v(xcell1_11.qb)={vdda}
.ic v(xcell0_12.q)={vdda} v(xcell0_12.qb)=0
.ic v(xcell1_12.q)=0 v(xcell1_12.qb)={vdda}
.ic v(xcell0_13.q)={vdda} v(xcell0_13.qb)=0
.ic v(xcell1_13.q)=0 v(xcell1_13.qb)={vdda}
.ic v(xcell0_14.q)={vdda} v(xcell0_14.qb)=0
.ic v(xcell1_14.q)=0 v(xcell1_14.qb)={vdda}
.ic v(xcell0_15.q)={vdda} v(xcell0_15.qb)=0
.ic v(xcell1_15.q)=0 v(xcell1_15.qb)={vdda}
.ic v(xcell2_3.q)=0 v(xcell2_3.qb)={vdda}
.ic v(xcell3_3.q)={vdda} v(xcell3_3.qb)=0
.ic v(xcell4_3.q)=0 v(xcell4_3.qb)={vdda}
.ic v(xcell5_3.q)={vdda} v(xcell5_3.qb)=0
.ic v(xcell6_3.q)=0 v(xcell6_3.qb)={vdda}
.ic v(xcell7_3.q)={vdda} v(xcell7_3.qb)=0
.ic v(xcell8_3.q)=0 v(xcell8_3.qb)={vdda}
.ic v(xcell9_3.q)={vdda} v(xcell9_3.qb)=0
.ic v(xcell10_3.q)=0 v(xcell10_3.qb)={vdda}
.ic v(xcell11_3.q)={vdda} v(xcell11_3.qb)=0
.ic v(xcell12_3.q)=0 v(xcell12_3.qb)={vdda}
.ic v(xcell13_3.q)={vdda} v(xcell13_3.qb)=0
.ic v(xcell14_3.q)=0 v(xcell14_3.qb)={vdda}
.ic v(xcell15_3.q)={vdda} v(xcell15_3.qb)=0

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/split.inc

* A shunt of 1e12 ohm on every node lets the operating point of every
* mismatch sample converge (sf sample 28 failed without it). It draws about
* 1 pA a node, nothing against the microamperes of a read.
* Integration settings of this bench, checked against gear at reltol 1e-4
* at sf over the 30 samples (simulation time, section 9)
.option method=trap reltol=2e-4 rshunt=1e12 klu

* ==============================================================================
* Measurement
* ==============================================================================
.control
save xtiming.xlogic.wlen xtiming.xlogic.done_n clock vddp clkp wl3 wl0 rwl xtiming.clk_d xtiming.done wlen_n pre_n rbl sae bl0 blb0 bl1 blb1 sn0 snb0 sn1 snb1 xdl0.snb_low xdl1.sn_low
save @n.xcell0_3.xm5.nsg13_lv_nmos[ids] @n.xcell1_3.xm6.nsg13_lv_nmos[ids]
save xcell0_3.q xcell0_3.qb xcell1_3.q xcell1_3.qb xcell2_3.q xcell2_3.qb xcell3_3.q xcell3_3.qb xcell4_3.q xcell4_3.qb xcell5_3.q xcell5_3.qb xcell6_3.q xcell6_3.qb xcell7_3.q xcell7_3.qb xcell8_3.q xcell8_3.qb xcell9_3.q xcell9_3.qb xcell10_3.q xcell10_3.qb xcell11_3.q xcell11_3.qb xcell12_3.q xcell12_3.qb xcell13_3.q xcell13_3.qb xcell14_3.q xcell14_3.qb xcell15_3.q xcell15_3.qb
save @n.xreplica.xr0.xm5.nsg13_lv_nmos[ids] @n.xreplica.xr1.xm5.nsg13_lv_nmos[ids]
* Steps up to 100 ps in the quiet phases, against 10 ps from the output step alone
tran 10p 3n 0 100p
let half = v(vddp)[0] / 2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_trip when v(rbl)=$&half fall=1
let diff0 = v(blb0) - v(bl0)
let diff1 = v(bl1) - v(blb1)
let latch0 = v(snb0) - v(sn0)
let latch1 = v(sn1) - v(snb1)
meas tran split0 find diff0 at=t_sae
meas tran split1 find diff1 at=t_sae
let t_decide = t_sae + 300p
meas tran decide0 find latch0 at=t_decide
meas tran decide1 find latch1 at=t_decide

* read currents, peak with the word line up and before the replica bitline collapses
let cell0 = @n.xcell0_3.xm5.nsg13_lv_nmos[ids]
let cell1 = @n.xcell1_3.xm6.nsg13_lv_nmos[ids]
let replica0 = @n.xreplica.xr0.xm5.nsg13_lv_nmos[ids]
let replica1 = @n.xreplica.xr1.xm5.nsg13_lv_nmos[ids]
let replica2 = replica0 + replica1
meas tran peak0 max cell0 from=t_rwl to=t_sae
meas tran peak1 max cell1 from=t_rwl to=t_sae
meas tran peak_replica max replica0 from=t_rwl to=t_sae
meas tran peak_second max replica1 from=t_rwl to=t_sae
meas tran peak_both max replica2 from=t_rwl to=t_sae

* per replica cell, row 1 of the replica column counts when it is on RWL
let per_cell = peak_replica
if peak_second gt 0.2 * peak_replica
  let per_cell = peak_both / 2
end

* the worse column sets the figures, a bit not resolved to half supply is an error
let split_mv = 1000 * split0
let ratio = peak0 / per_cell
if split1 lt split0
  let split_mv = 1000 * split1
  let ratio = peak1 / per_cell
end
let sense_errors = (decide0 lt half) or (decide1 lt half)
echo "split_mv = $&split_mv"
echo "sense_errors = $&sense_errors"
echo "current_ratio = $&ratio"

* split at the amplifier's inputs, behind the isolation devices
let input0 = v(snb0) - v(sn0)
let input1 = v(sn1) - v(snb1)
meas tran split_input0 find input0 at=t_sae
meas tran split_input1 find input1 at=t_sae
let split_input_mv = 1000 * split_input0
if split_input1 lt split_input0
  let split_input_mv = 1000 * split_input1
end
echo "split_input_mv = $&split_input_mv"

* high bitline of each read, from the word line to the end of the run
meas tran high0 min v(blb0) from=t_rwl to=3n
meas tran high1 min v(bl1) from=t_rwl to=3n
let high_bitline_mv = 1000 * high0
if high1 lt high0
  let high_bitline_mv = 1000 * high1
end
echo "high_bitline_mv = $&high_bitline_mv"

* winning sense node while the amplifier resolves, against the switching
* level of the output latch's input inverter (sn_low and snb_low)
meas tran winner0 min v(snb0) from=t_sae to=t_decide
meas tran winner1 min v(sn1) from=t_sae to=t_decide
let winner_mv = 1000 * winner0
if winner1 lt winner0
  let winner_mv = 1000 * winner1
end
echo "winner_min_mv = $&winner_mv"
meas tran loser_out0 max v(xdl0.snb_low) from=t_sae to=t_decide
meas tran loser_out1 max v(xdl1.sn_low) from=t_sae to=t_decide
let latch_input_mv = 1000 * loser_out0
if loser_out1 gt loser_out0
  let latch_input_mv = 1000 * loser_out1
end
echo "latch_glitch_mv = $&latch_input_mv"

* storage nodes of the read row at the end of the run against the data of
* the .ic lines; a word line still up at the end counts as 16 flips, since
* the read is then not over
let last = length(time) - 1
let flipped = 16 * (v(wl3)[last] gt half)
let flipped = flipped + (v(xcell0_3.q)[last] gt v(xcell0_3.qb)[last])
let flipped = flipped + (v(xcell1_3.q)[last] lt v(xcell1_3.qb)[last])
let flipped = flipped + (v(xcell2_3.q)[last] gt v(xcell2_3.qb)[last])
let flipped = flipped + (v(xcell3_3.q)[last] lt v(xcell3_3.qb)[last])
let flipped = flipped + (v(xcell4_3.q)[last] gt v(xcell4_3.qb)[last])
let flipped = flipped + (v(xcell5_3.q)[last] lt v(xcell5_3.qb)[last])
let flipped = flipped + (v(xcell6_3.q)[last] gt v(xcell6_3.qb)[last])
let flipped = flipped + (v(xcell7_3.q)[last] lt v(xcell7_3.qb)[last])
let flipped = flipped + (v(xcell8_3.q)[last] gt v(xcell8_3.qb)[last])
let flipped = flipped + (v(xcell9_3.q)[last] lt v(xcell9_3.qb)[last])
let flipped = flipped + (v(xcell10_3.q)[last] gt v(xcell10_3.qb)[last])
let flipped = flipped + (v(xcell11_3.q)[last] lt v(xcell11_3.qb)[last])
let flipped = flipped + (v(xcell12_3.q)[last] gt v(xcell12_3.qb)[last])
let flipped = flipped + (v(xcell13_3.q)[last] lt v(xcell13_3.qb)[last])
let flipped = flipped + (v(xcell14_3.q)[last] gt v(xcell14_3.qb)[last])
let flipped = flipped + (v(xcell15_3.q)[last] lt v(xcell15_3.qb)[last])
echo "read_flips = $&flipped"

* analysis time for the CPU table
rusage
.endc

.end
