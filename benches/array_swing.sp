* array_swing  Main bitline swing of the array alone at the replica trip
* ==============================================================================

.include ../spice/sram_array.sp

* ==============================================================================
* Supply and word lines
* ==============================================================================
vvdda     vdda  0 {vdda}
* word line 3 and the replica word line driven alike, as by their matched drivers
vwl       wl3   0 pwl(0 0 0.1n 0 0.16n {vdd})
vrwl      rwl   0 pwl(0 0 0.1n 0 0.16n {vdd})

* ==============================================================================
* Array, bitlines precharged by the operating point
* ==============================================================================
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 wl3 0 0 0 0 0 0 0 0 0 0 0 0 rwl rbl vdda 0 sram_array
.ic v(rbl)={vdda}

* load of the replica detector on RBL, 4.8 fF from the charge its schematic
* draws over the fall to the trip at typ, and 1 fF of wire to the control
xcdetect  rbl 0 cparasitic c=5.8f
.ic v(bl0)={vdda} v(blb0)={vdda} v(bl1)={vdda} v(blb1)={vdda} v(bl2)={vdda} v(blb2)={vdda} v(bl3)={vdda} v(blb3)={vdda}
.ic v(bl4)={vdda} v(blb4)={vdda} v(bl5)={vdda} v(blb5)={vdda} v(bl6)={vdda} v(blb6)={vdda} v(bl7)={vdda} v(blb7)={vdda}
.ic v(bl8)={vdda} v(blb8)={vdda} v(bl9)={vdda} v(blb9)={vdda} v(bl10)={vdda} v(blb10)={vdda} v(bl11)={vdda} v(blb11)={vdda}
.ic v(bl12)={vdda} v(blb12)={vdda} v(bl13)={vdda} v(blb13)={vdda} v(bl14)={vdda} v(blb14)={vdda} v(bl15)={vdda} v(blb15)={vdda}

* ==============================================================================
* Stored checkerboard
* ==============================================================================
.ic v(xarray.xc0_0_q)={vdda*0} v(xarray.xc0_0_qb)={vdda*1} v(xarray.xc0_1_q)={vdda*1} v(xarray.xc0_1_qb)={vdda*0} v(xarray.xc0_2_q)={vdda*0} v(xarray.xc0_2_qb)={vdda*1} v(xarray.xc0_3_q)={vdda*1} v(xarray.xc0_3_qb)={vdda*0}
.ic v(xarray.xc0_4_q)={vdda*0} v(xarray.xc0_4_qb)={vdda*1} v(xarray.xc0_5_q)={vdda*1} v(xarray.xc0_5_qb)={vdda*0} v(xarray.xc0_6_q)={vdda*0} v(xarray.xc0_6_qb)={vdda*1} v(xarray.xc0_7_q)={vdda*1} v(xarray.xc0_7_qb)={vdda*0}
.ic v(xarray.xc0_8_q)={vdda*0} v(xarray.xc0_8_qb)={vdda*1} v(xarray.xc0_9_q)={vdda*1} v(xarray.xc0_9_qb)={vdda*0} v(xarray.xc0_10_q)={vdda*0} v(xarray.xc0_10_qb)={vdda*1} v(xarray.xc0_11_q)={vdda*1} v(xarray.xc0_11_qb)={vdda*0}
.ic v(xarray.xc0_12_q)={vdda*0} v(xarray.xc0_12_qb)={vdda*1} v(xarray.xc0_13_q)={vdda*1} v(xarray.xc0_13_qb)={vdda*0} v(xarray.xc0_14_q)={vdda*0} v(xarray.xc0_14_qb)={vdda*1} v(xarray.xc0_15_q)={vdda*1} v(xarray.xc0_15_qb)={vdda*0}
.ic v(xarray.xc1_0_q)={vdda*1} v(xarray.xc1_0_qb)={vdda*0} v(xarray.xc1_1_q)={vdda*0} v(xarray.xc1_1_qb)={vdda*1} v(xarray.xc1_2_q)={vdda*1} v(xarray.xc1_2_qb)={vdda*0} v(xarray.xc1_3_q)={vdda*0} v(xarray.xc1_3_qb)={vdda*1}
.ic v(xarray.xc1_4_q)={vdda*1} v(xarray.xc1_4_qb)={vdda*0} v(xarray.xc1_5_q)={vdda*0} v(xarray.xc1_5_qb)={vdda*1} v(xarray.xc1_6_q)={vdda*1} v(xarray.xc1_6_qb)={vdda*0} v(xarray.xc1_7_q)={vdda*0} v(xarray.xc1_7_qb)={vdda*1}
.ic v(xarray.xc1_8_q)={vdda*1} v(xarray.xc1_8_qb)={vdda*0} v(xarray.xc1_9_q)={vdda*0} v(xarray.xc1_9_qb)={vdda*1} v(xarray.xc1_10_q)={vdda*1} v(xarray.xc1_10_qb)={vdda*0} v(xarray.xc1_11_q)={vdda*0} v(xarray.xc1_11_qb)={vdda*1}
.ic v(xarray.xc1_12_q)={vdda*1} v(xarray.xc1_12_qb)={vdda*0} v(xarray.xc1_13_q)={vdda*0} v(xarray.xc1_13_qb)={vdda*1} v(xarray.xc1_14_q)={vdda*1} v(xarray.xc1_14_qb)={vdda*0} v(xarray.xc1_15_q)={vdda*0} v(xarray.xc1_15_qb)={vdda*1}
.ic v(xarray.xc2_0_q)={vdda*0} v(xarray.xc2_0_qb)={vdda*1} v(xarray.xc2_1_q)={vdda*1} v(xarray.xc2_1_qb)={vdda*0} v(xarray.xc2_2_q)={vdda*0} v(xarray.xc2_2_qb)={vdda*1} v(xarray.xc2_3_q)={vdda*1} v(xarray.xc2_3_qb)={vdda*0}
.ic v(xarray.xc2_4_q)={vdda*0} v(xarray.xc2_4_qb)={vdda*1} v(xarray.xc2_5_q)={vdda*1} v(xarray.xc2_5_qb)={vdda*0} v(xarray.xc2_6_q)={vdda*0} v(xarray.xc2_6_qb)={vdda*1} v(xarray.xc2_7_q)={vdda*1} v(xarray.xc2_7_qb)={vdda*0}
.ic v(xarray.xc2_8_q)={vdda*0} v(xarray.xc2_8_qb)={vdda*1} v(xarray.xc2_9_q)={vdda*1} v(xarray.xc2_9_qb)={vdda*0} v(xarray.xc2_10_q)={vdda*0} v(xarray.xc2_10_qb)={vdda*1} v(xarray.xc2_11_q)={vdda*1} v(xarray.xc2_11_qb)={vdda*0}
.ic v(xarray.xc2_12_q)={vdda*0} v(xarray.xc2_12_qb)={vdda*1} v(xarray.xc2_13_q)={vdda*1} v(xarray.xc2_13_qb)={vdda*0} v(xarray.xc2_14_q)={vdda*0} v(xarray.xc2_14_qb)={vdda*1} v(xarray.xc2_15_q)={vdda*1} v(xarray.xc2_15_qb)={vdda*0}
.ic v(xarray.xc3_0_q)={vdda*1} v(xarray.xc3_0_qb)={vdda*0} v(xarray.xc3_1_q)={vdda*0} v(xarray.xc3_1_qb)={vdda*1} v(xarray.xc3_2_q)={vdda*1} v(xarray.xc3_2_qb)={vdda*0} v(xarray.xc3_3_q)={vdda*0} v(xarray.xc3_3_qb)={vdda*1}
.ic v(xarray.xc3_4_q)={vdda*1} v(xarray.xc3_4_qb)={vdda*0} v(xarray.xc3_5_q)={vdda*0} v(xarray.xc3_5_qb)={vdda*1} v(xarray.xc3_6_q)={vdda*1} v(xarray.xc3_6_qb)={vdda*0} v(xarray.xc3_7_q)={vdda*0} v(xarray.xc3_7_qb)={vdda*1}
.ic v(xarray.xc3_8_q)={vdda*1} v(xarray.xc3_8_qb)={vdda*0} v(xarray.xc3_9_q)={vdda*0} v(xarray.xc3_9_qb)={vdda*1} v(xarray.xc3_10_q)={vdda*1} v(xarray.xc3_10_qb)={vdda*0} v(xarray.xc3_11_q)={vdda*0} v(xarray.xc3_11_qb)={vdda*1}
.ic v(xarray.xc3_12_q)={vdda*1} v(xarray.xc3_12_qb)={vdda*0} v(xarray.xc3_13_q)={vdda*0} v(xarray.xc3_13_qb)={vdda*1} v(xarray.xc3_14_q)={vdda*1} v(xarray.xc3_14_qb)={vdda*0} v(xarray.xc3_15_q)={vdda*0} v(xarray.xc3_15_qb)={vdda*1}
.ic v(xarray.xc4_0_q)={vdda*0} v(xarray.xc4_0_qb)={vdda*1} v(xarray.xc4_1_q)={vdda*1} v(xarray.xc4_1_qb)={vdda*0} v(xarray.xc4_2_q)={vdda*0} v(xarray.xc4_2_qb)={vdda*1} v(xarray.xc4_3_q)={vdda*1} v(xarray.xc4_3_qb)={vdda*0}
.ic v(xarray.xc4_4_q)={vdda*0} v(xarray.xc4_4_qb)={vdda*1} v(xarray.xc4_5_q)={vdda*1} v(xarray.xc4_5_qb)={vdda*0} v(xarray.xc4_6_q)={vdda*0} v(xarray.xc4_6_qb)={vdda*1} v(xarray.xc4_7_q)={vdda*1} v(xarray.xc4_7_qb)={vdda*0}
.ic v(xarray.xc4_8_q)={vdda*0} v(xarray.xc4_8_qb)={vdda*1} v(xarray.xc4_9_q)={vdda*1} v(xarray.xc4_9_qb)={vdda*0} v(xarray.xc4_10_q)={vdda*0} v(xarray.xc4_10_qb)={vdda*1} v(xarray.xc4_11_q)={vdda*1} v(xarray.xc4_11_qb)={vdda*0}
.ic v(xarray.xc4_12_q)={vdda*0} v(xarray.xc4_12_qb)={vdda*1} v(xarray.xc4_13_q)={vdda*1} v(xarray.xc4_13_qb)={vdda*0} v(xarray.xc4_14_q)={vdda*0} v(xarray.xc4_14_qb)={vdda*1} v(xarray.xc4_15_q)={vdda*1} v(xarray.xc4_15_qb)={vdda*0}
.ic v(xarray.xc5_0_q)={vdda*1} v(xarray.xc5_0_qb)={vdda*0} v(xarray.xc5_1_q)={vdda*0} v(xarray.xc5_1_qb)={vdda*1} v(xarray.xc5_2_q)={vdda*1} v(xarray.xc5_2_qb)={vdda*0} v(xarray.xc5_3_q)={vdda*0} v(xarray.xc5_3_qb)={vdda*1}
.ic v(xarray.xc5_4_q)={vdda*1} v(xarray.xc5_4_qb)={vdda*0} v(xarray.xc5_5_q)={vdda*0} v(xarray.xc5_5_qb)={vdda*1} v(xarray.xc5_6_q)={vdda*1} v(xarray.xc5_6_qb)={vdda*0} v(xarray.xc5_7_q)={vdda*0} v(xarray.xc5_7_qb)={vdda*1}
.ic v(xarray.xc5_8_q)={vdda*1} v(xarray.xc5_8_qb)={vdda*0} v(xarray.xc5_9_q)={vdda*0} v(xarray.xc5_9_qb)={vdda*1} v(xarray.xc5_10_q)={vdda*1} v(xarray.xc5_10_qb)={vdda*0} v(xarray.xc5_11_q)={vdda*0} v(xarray.xc5_11_qb)={vdda*1}
.ic v(xarray.xc5_12_q)={vdda*1} v(xarray.xc5_12_qb)={vdda*0} v(xarray.xc5_13_q)={vdda*0} v(xarray.xc5_13_qb)={vdda*1} v(xarray.xc5_14_q)={vdda*1} v(xarray.xc5_14_qb)={vdda*0} v(xarray.xc5_15_q)={vdda*0} v(xarray.xc5_15_qb)={vdda*1}
.ic v(xarray.xc6_0_q)={vdda*0} v(xarray.xc6_0_qb)={vdda*1} v(xarray.xc6_1_q)={vdda*1} v(xarray.xc6_1_qb)={vdda*0} v(xarray.xc6_2_q)={vdda*0} v(xarray.xc6_2_qb)={vdda*1} v(xarray.xc6_3_q)={vdda*1} v(xarray.xc6_3_qb)={vdda*0}
.ic v(xarray.xc6_4_q)={vdda*0} v(xarray.xc6_4_qb)={vdda*1} v(xarray.xc6_5_q)={vdda*1} v(xarray.xc6_5_qb)={vdda*0} v(xarray.xc6_6_q)={vdda*0} v(xarray.xc6_6_qb)={vdda*1} v(xarray.xc6_7_q)={vdda*1} v(xarray.xc6_7_qb)={vdda*0}
.ic v(xarray.xc6_8_q)={vdda*0} v(xarray.xc6_8_qb)={vdda*1} v(xarray.xc6_9_q)={vdda*1} v(xarray.xc6_9_qb)={vdda*0} v(xarray.xc6_10_q)={vdda*0} v(xarray.xc6_10_qb)={vdda*1} v(xarray.xc6_11_q)={vdda*1} v(xarray.xc6_11_qb)={vdda*0}
.ic v(xarray.xc6_12_q)={vdda*0} v(xarray.xc6_12_qb)={vdda*1} v(xarray.xc6_13_q)={vdda*1} v(xarray.xc6_13_qb)={vdda*0} v(xarray.xc6_14_q)={vdda*0} v(xarray.xc6_14_qb)={vdda*1} v(xarray.xc6_15_q)={vdda*1} v(xarray.xc6_15_qb)={vdda*0}
.ic v(xarray.xc7_0_q)={vdda*1} v(xarray.xc7_0_qb)={vdda*0} v(xarray.xc7_1_q)={vdda*0} v(xarray.xc7_1_qb)={vdda*1} v(xarray.xc7_2_q)={vdda*1} v(xarray.xc7_2_qb)={vdda*0} v(xarray.xc7_3_q)={vdda*0} v(xarray.xc7_3_qb)={vdda*1}
.ic v(xarray.xc7_4_q)={vdda*1} v(xarray.xc7_4_qb)={vdda*0} v(xarray.xc7_5_q)={vdda*0} v(xarray.xc7_5_qb)={vdda*1} v(xarray.xc7_6_q)={vdda*1} v(xarray.xc7_6_qb)={vdda*0} v(xarray.xc7_7_q)={vdda*0} v(xarray.xc7_7_qb)={vdda*1}
.ic v(xarray.xc7_8_q)={vdda*1} v(xarray.xc7_8_qb)={vdda*0} v(xarray.xc7_9_q)={vdda*0} v(xarray.xc7_9_qb)={vdda*1} v(xarray.xc7_10_q)={vdda*1} v(xarray.xc7_10_qb)={vdda*0} v(xarray.xc7_11_q)={vdda*0} v(xarray.xc7_11_qb)={vdda*1}
.ic v(xarray.xc7_12_q)={vdda*1} v(xarray.xc7_12_qb)={vdda*0} v(xarray.xc7_13_q)={vdda*0} v(xarray.xc7_13_qb)={vdda*1} v(xarray.xc7_14_q)={vdda*1} v(xarray.xc7_14_qb)={vdda*0} v(xarray.xc7_15_q)={vdda*0} v(xarray.xc7_15_qb)={vdda*1}
.ic v(xarray.xc8_0_q)={vdda*0} v(xarray.xc8_0_qb)={vdda*1} v(xarray.xc8_1_q)={vdda*1} v(xarray.xc8_1_qb)={vdda*0} v(xarray.xc8_2_q)={vdda*0} v(xarray.xc8_2_qb)={vdda*1} v(xarray.xc8_3_q)={vdda*1} v(xarray.xc8_3_qb)={vdda*0}
.ic v(xarray.xc8_4_q)={vdda*0} v(xarray.xc8_4_qb)={vdda*1} v(xarray.xc8_5_q)={vdda*1} v(xarray.xc8_5_qb)={vdda*0} v(xarray.xc8_6_q)={vdda*0} v(xarray.xc8_6_qb)={vdda*1} v(xarray.xc8_7_q)={vdda*1} v(xarray.xc8_7_qb)={vdda*0}
.ic v(xarray.xc8_8_q)={vdda*0} v(xarray.xc8_8_qb)={vdda*1} v(xarray.xc8_9_q)={vdda*1} v(xarray.xc8_9_qb)={vdda*0} v(xarray.xc8_10_q)={vdda*0} v(xarray.xc8_10_qb)={vdda*1} v(xarray.xc8_11_q)={vdda*1} v(xarray.xc8_11_qb)={vdda*0}
.ic v(xarray.xc8_12_q)={vdda*0} v(xarray.xc8_12_qb)={vdda*1} v(xarray.xc8_13_q)={vdda*1} v(xarray.xc8_13_qb)={vdda*0} v(xarray.xc8_14_q)={vdda*0} v(xarray.xc8_14_qb)={vdda*1} v(xarray.xc8_15_q)={vdda*1} v(xarray.xc8_15_qb)={vdda*0}
.ic v(xarray.xc9_0_q)={vdda*1} v(xarray.xc9_0_qb)={vdda*0} v(xarray.xc9_1_q)={vdda*0} v(xarray.xc9_1_qb)={vdda*1} v(xarray.xc9_2_q)={vdda*1} v(xarray.xc9_2_qb)={vdda*0} v(xarray.xc9_3_q)={vdda*0} v(xarray.xc9_3_qb)={vdda*1}
.ic v(xarray.xc9_4_q)={vdda*1} v(xarray.xc9_4_qb)={vdda*0} v(xarray.xc9_5_q)={vdda*0} v(xarray.xc9_5_qb)={vdda*1} v(xarray.xc9_6_q)={vdda*1} v(xarray.xc9_6_qb)={vdda*0} v(xarray.xc9_7_q)={vdda*0} v(xarray.xc9_7_qb)={vdda*1}
.ic v(xarray.xc9_8_q)={vdda*1} v(xarray.xc9_8_qb)={vdda*0} v(xarray.xc9_9_q)={vdda*0} v(xarray.xc9_9_qb)={vdda*1} v(xarray.xc9_10_q)={vdda*1} v(xarray.xc9_10_qb)={vdda*0} v(xarray.xc9_11_q)={vdda*0} v(xarray.xc9_11_qb)={vdda*1}
.ic v(xarray.xc9_12_q)={vdda*1} v(xarray.xc9_12_qb)={vdda*0} v(xarray.xc9_13_q)={vdda*0} v(xarray.xc9_13_qb)={vdda*1} v(xarray.xc9_14_q)={vdda*1} v(xarray.xc9_14_qb)={vdda*0} v(xarray.xc9_15_q)={vdda*0} v(xarray.xc9_15_qb)={vdda*1}
.ic v(xarray.xc10_0_q)={vdda*0} v(xarray.xc10_0_qb)={vdda*1} v(xarray.xc10_1_q)={vdda*1} v(xarray.xc10_1_qb)={vdda*0} v(xarray.xc10_2_q)={vdda*0} v(xarray.xc10_2_qb)={vdda*1} v(xarray.xc10_3_q)={vdda*1} v(xarray.xc10_3_qb)={vdda*0}
.ic v(xarray.xc10_4_q)={vdda*0} v(xarray.xc10_4_qb)={vdda*1} v(xarray.xc10_5_q)={vdda*1} v(xarray.xc10_5_qb)={vdda*0} v(xarray.xc10_6_q)={vdda*0} v(xarray.xc10_6_qb)={vdda*1} v(xarray.xc10_7_q)={vdda*1} v(xarray.xc10_7_qb)={vdda*0}
.ic v(xarray.xc10_8_q)={vdda*0} v(xarray.xc10_8_qb)={vdda*1} v(xarray.xc10_9_q)={vdda*1} v(xarray.xc10_9_qb)={vdda*0} v(xarray.xc10_10_q)={vdda*0} v(xarray.xc10_10_qb)={vdda*1} v(xarray.xc10_11_q)={vdda*1} v(xarray.xc10_11_qb)={vdda*0}
.ic v(xarray.xc10_12_q)={vdda*0} v(xarray.xc10_12_qb)={vdda*1} v(xarray.xc10_13_q)={vdda*1} v(xarray.xc10_13_qb)={vdda*0} v(xarray.xc10_14_q)={vdda*0} v(xarray.xc10_14_qb)={vdda*1} v(xarray.xc10_15_q)={vdda*1} v(xarray.xc10_15_qb)={vdda*0}
.ic v(xarray.xc11_0_q)={vdda*1} v(xarray.xc11_0_qb)={vdda*0} v(xarray.xc11_1_q)={vdda*0} v(xarray.xc11_1_qb)={vdda*1} v(xarray.xc11_2_q)={vdda*1} v(xarray.xc11_2_qb)={vdda*0} v(xarray.xc11_3_q)={vdda*0} v(xarray.xc11_3_qb)={vdda*1}
.ic v(xarray.xc11_4_q)={vdda*1} v(xarray.xc11_4_qb)={vdda*0} v(xarray.xc11_5_q)={vdda*0} v(xarray.xc11_5_qb)={vdda*1} v(xarray.xc11_6_q)={vdda*1} v(xarray.xc11_6_qb)={vdda*0} v(xarray.xc11_7_q)={vdda*0} v(xarray.xc11_7_qb)={vdda*1}
.ic v(xarray.xc11_8_q)={vdda*1} v(xarray.xc11_8_qb)={vdda*0} v(xarray.xc11_9_q)={vdda*0} v(xarray.xc11_9_qb)={vdda*1} v(xarray.xc11_10_q)={vdda*1} v(xarray.xc11_10_qb)={vdda*0} v(xarray.xc11_11_q)={vdda*0} v(xarray.xc11_11_qb)={vdda*1}
.ic v(xarray.xc11_12_q)={vdda*1} v(xarray.xc11_12_qb)={vdda*0} v(xarray.xc11_13_q)={vdda*0} v(xarray.xc11_13_qb)={vdda*1} v(xarray.xc11_14_q)={vdda*1} v(xarray.xc11_14_qb)={vdda*0} v(xarray.xc11_15_q)={vdda*0} v(xarray.xc11_15_qb)={vdda*1}
.ic v(xarray.xc12_0_q)={vdda*0} v(xarray.xc12_0_qb)={vdda*1} v(xarray.xc12_1_q)={vdda*1} v(xarray.xc12_1_qb)={vdda*0} v(xarray.xc12_2_q)={vdda*0} v(xarray.xc12_2_qb)={vdda*1} v(xarray.xc12_3_q)={vdda*1} v(xarray.xc12_3_qb)={vdda*0}
.ic v(xarray.xc12_4_q)={vdda*0} v(xarray.xc12_4_qb)={vdda*1} v(xarray.xc12_5_q)={vdda*1} v(xarray.xc12_5_qb)={vdda*0} v(xarray.xc12_6_q)={vdda*0} v(xarray.xc12_6_qb)={vdda*1} v(xarray.xc12_7_q)={vdda*1} v(xarray.xc12_7_qb)={vdda*0}
.ic v(xarray.xc12_8_q)={vdda*0} v(xarray.xc12_8_qb)={vdda*1} v(xarray.xc12_9_q)={vdda*1} v(xarray.xc12_9_qb)={vdda*0} v(xarray.xc12_10_q)={vdda*0} v(xarray.xc12_10_qb)={vdda*1} v(xarray.xc12_11_q)={vdda*1} v(xarray.xc12_11_qb)={vdda*0}
.ic v(xarray.xc12_12_q)={vdda*0} v(xarray.xc12_12_qb)={vdda*1} v(xarray.xc12_13_q)={vdda*1} v(xarray.xc12_13_qb)={vdda*0} v(xarray.xc12_14_q)={vdda*0} v(xarray.xc12_14_qb)={vdda*1} v(xarray.xc12_15_q)={vdda*1} v(xarray.xc12_15_qb)={vdda*0}
.ic v(xarray.xc13_0_q)={vdda*1} v(xarray.xc13_0_qb)={vdda*0} v(xarray.xc13_1_q)={vdda*0} v(xarray.xc13_1_qb)={vdda*1} v(xarray.xc13_2_q)={vdda*1} v(xarray.xc13_2_qb)={vdda*0} v(xarray.xc13_3_q)={vdda*0} v(xarray.xc13_3_qb)={vdda*1}
.ic v(xarray.xc13_4_q)={vdda*1} v(xarray.xc13_4_qb)={vdda*0} v(xarray.xc13_5_q)={vdda*0} v(xarray.xc13_5_qb)={vdda*1} v(xarray.xc13_6_q)={vdda*1} v(xarray.xc13_6_qb)={vdda*0} v(xarray.xc13_7_q)={vdda*0} v(xarray.xc13_7_qb)={vdda*1}
.ic v(xarray.xc13_8_q)={vdda*1} v(xarray.xc13_8_qb)={vdda*0} v(xarray.xc13_9_q)={vdda*0} v(xarray.xc13_9_qb)={vdda*1} v(xarray.xc13_10_q)={vdda*1} v(xarray.xc13_10_qb)={vdda*0} v(xarray.xc13_11_q)={vdda*0} v(xarray.xc13_11_qb)={vdda*1}
.ic v(xarray.xc13_12_q)={vdda*1} v(xarray.xc13_12_qb)={vdda*0} v(xarray.xc13_13_q)={vdda*0} v(xarray.xc13_13_qb)={vdda*1} v(xarray.xc13_14_q)={vdda*1} v(xarray.xc13_14_qb)={vdda*0} v(xarray.xc13_15_q)={vdda*0} v(xarray.xc13_15_qb)={vdda*1}
.ic v(xarray.xc14_0_q)={vdda*0} v(xarray.xc14_0_qb)={vdda*1} v(xarray.xc14_1_q)={vdda*1} v(xarray.xc14_1_qb)={vdda*0} v(xarray.xc14_2_q)={vdda*0} v(xarray.xc14_2_qb)={vdda*1} v(xarray.xc14_3_q)={vdda*1} v(xarray.xc14_3_qb)={vdda*0}
.ic v(xarray.xc14_4_q)={vdda*0} v(xarray.xc14_4_qb)={vdda*1} v(xarray.xc14_5_q)={vdda*1} v(xarray.xc14_5_qb)={vdda*0} v(xarray.xc14_6_q)={vdda*0} v(xarray.xc14_6_qb)={vdda*1} v(xarray.xc14_7_q)={vdda*1} v(xarray.xc14_7_qb)={vdda*0}
.ic v(xarray.xc14_8_q)={vdda*0} v(xarray.xc14_8_qb)={vdda*1} v(xarray.xc14_9_q)={vdda*1} v(xarray.xc14_9_qb)={vdda*0} v(xarray.xc14_10_q)={vdda*0} v(xarray.xc14_10_qb)={vdda*1} v(xarray.xc14_11_q)={vdda*1} v(xarray.xc14_11_qb)={vdda*0}
.ic v(xarray.xc14_12_q)={vdda*0} v(xarray.xc14_12_qb)={vdda*1} v(xarray.xc14_13_q)={vdda*1} v(xarray.xc14_13_qb)={vdda*0} v(xarray.xc14_14_q)={vdda*0} v(xarray.xc14_14_qb)={vdda*1} v(xarray.xc14_15_q)={vdda*1} v(xarray.xc14_15_qb)={vdda*0}
.ic v(xarray.xc15_0_q)={vdda*1} v(xarray.xc15_0_qb)={vdda*0} v(xarray.xc15_1_q)={vdda*0} v(xarray.xc15_1_qb)={vdda*1} v(xarray.xc15_2_q)={vdda*1} v(xarray.xc15_2_qb)={vdda*0} v(xarray.xc15_3_q)={vdda*0} v(xarray.xc15_3_qb)={vdda*1}
.ic v(xarray.xc15_4_q)={vdda*1} v(xarray.xc15_4_qb)={vdda*0} v(xarray.xc15_5_q)={vdda*0} v(xarray.xc15_5_qb)={vdda*1} v(xarray.xc15_6_q)={vdda*1} v(xarray.xc15_6_qb)={vdda*0} v(xarray.xc15_7_q)={vdda*0} v(xarray.xc15_7_qb)={vdda*1}
.ic v(xarray.xc15_8_q)={vdda*1} v(xarray.xc15_8_qb)={vdda*0} v(xarray.xc15_9_q)={vdda*0} v(xarray.xc15_9_qb)={vdda*1} v(xarray.xc15_10_q)={vdda*1} v(xarray.xc15_10_qb)={vdda*0} v(xarray.xc15_11_q)={vdda*0} v(xarray.xc15_11_qb)={vdda*1}
.ic v(xarray.xc15_12_q)={vdda*1} v(xarray.xc15_12_qb)={vdda*0} v(xarray.xc15_13_q)={vdda*0} v(xarray.xc15_13_qb)={vdda*1} v(xarray.xc15_14_q)={vdda*1} v(xarray.xc15_14_qb)={vdda*0} v(xarray.xc15_15_q)={vdda*0} v(xarray.xc15_15_qb)={vdda*1}

* ==============================================================================
* Swing of the discharging line of each column at the trip
* ==============================================================================
* Detector trip from a DC sweep of replica_detect, 0.52 to 0.57 of VDD over
* the corners, so its middle is taken at every corner.
.param half={vdd/2}
.param trip={0.55*vdd}
.meas tran t_wl   when v(wl3)=half rise=1
.meas tran t_trip when v(rbl)=trip fall=1
.meas tran low0 find v(blb0) when v(rbl)=trip fall=1
.meas tran low1 find v(bl1) when v(rbl)=trip fall=1
.meas tran low2 find v(blb2) when v(rbl)=trip fall=1
.meas tran low3 find v(bl3) when v(rbl)=trip fall=1
.meas tran low4 find v(blb4) when v(rbl)=trip fall=1
.meas tran low5 find v(bl5) when v(rbl)=trip fall=1
.meas tran low6 find v(blb6) when v(rbl)=trip fall=1
.meas tran low7 find v(bl7) when v(rbl)=trip fall=1
.meas tran low8 find v(blb8) when v(rbl)=trip fall=1
.meas tran low9 find v(bl9) when v(rbl)=trip fall=1
.meas tran low10 find v(blb10) when v(rbl)=trip fall=1
.meas tran low11 find v(bl11) when v(rbl)=trip fall=1
.meas tran low12 find v(blb12) when v(rbl)=trip fall=1
.meas tran low13 find v(bl13) when v(rbl)=trip fall=1
.meas tran low14 find v(blb14) when v(rbl)=trip fall=1
.meas tran low15 find v(bl15) when v(rbl)=trip fall=1
.meas tran bl_swing_mv param='1000*(vdda-max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(low0,low1),low2),low3),low4),low5),low6),low7),low8),low9),low10),low11),low12),low13),low14),low15))'
.meas tran trip_delay_ps param='1e12*(t_trip-t_wl)'

.tran 2p 1.5n
.end
