* leakage  Sleep current of the whole macro with CLK running and with CLK held low

* Runs at gear, reltol 1e-4. Looser settings move the clock's share, a
* difference of two currents of 460 nA, by 1.6 to 2.2 nA.
.option method=gear reltol=1e-4 klu

.include ../spice/sram16x16.sp
.include stimulus/leakage.inc

* operating point guesses, so that Newton converges without gmin stepping
.include nodeset/leakage.inc

vdrv vdrv 0 {vdd}

* clock, 100 MHz, to the first macro only
vclk_in clk_in 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
xbclk clk clk_in vdrv 0 sg13g2_buf_4
xbclklow clk_low 0 vdrv 0 sg13g2_buf_4

* macro xdut: supplies through a small source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvdda vdda_src 0 {vdda}
rvdda vdda_src vdda 0.5

* inputs held low, PD high, RST_N high, from kit buffers
xbce ce 0 vdrv 0 sg13g2_buf_1
xbwe we 0 vdrv 0 sg13g2_buf_1
xba0 a0 0 vdrv 0 sg13g2_buf_1
xba1 a1 0 vdrv 0 sg13g2_buf_1
xba2 a2 0 vdrv 0 sg13g2_buf_1
xba3 a3 0 vdrv 0 sg13g2_buf_1
xbd0 d0 0 vdrv 0 sg13g2_buf_1
xbd1 d1 0 vdrv 0 sg13g2_buf_1
xbd2 d2 0 vdrv 0 sg13g2_buf_1
xbd3 d3 0 vdrv 0 sg13g2_buf_1
xbd4 d4 0 vdrv 0 sg13g2_buf_1
xbd5 d5 0 vdrv 0 sg13g2_buf_1
xbd6 d6 0 vdrv 0 sg13g2_buf_1
xbd7 d7 0 vdrv 0 sg13g2_buf_1
xbd8 d8 0 vdrv 0 sg13g2_buf_1
xbd9 d9 0 vdrv 0 sg13g2_buf_1
xbd10 d10 0 vdrv 0 sg13g2_buf_1
xbd11 d11 0 vdrv 0 sg13g2_buf_1
xbd12 d12 0 vdrv 0 sg13g2_buf_1
xbd13 d13 0 vdrv 0 sg13g2_buf_1
xbd14 d14 0 vdrv 0 sg13g2_buf_1
xbd15 d15 0 vdrv 0 sg13g2_buf_1
xbpd pd vdrv vdrv 0 sg13g2_buf_1
xbrst rst_n vdrv vdrv 0 sg13g2_buf_1

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n ready vdd vdda 0 sram16x16

* Q loads
xlq0 ql0 q0 vdrv 0 sg13g2_inv_1
xcq0 q0 0 cparasitic c=10f
xlq1 ql1 q1 vdrv 0 sg13g2_inv_1
xcq1 q1 0 cparasitic c=10f
xlq2 ql2 q2 vdrv 0 sg13g2_inv_1
xcq2 q2 0 cparasitic c=10f
xlq3 ql3 q3 vdrv 0 sg13g2_inv_1
xcq3 q3 0 cparasitic c=10f
xlq4 ql4 q4 vdrv 0 sg13g2_inv_1
xcq4 q4 0 cparasitic c=10f
xlq5 ql5 q5 vdrv 0 sg13g2_inv_1
xcq5 q5 0 cparasitic c=10f
xlq6 ql6 q6 vdrv 0 sg13g2_inv_1
xcq6 q6 0 cparasitic c=10f
xlq7 ql7 q7 vdrv 0 sg13g2_inv_1
xcq7 q7 0 cparasitic c=10f
xlq8 ql8 q8 vdrv 0 sg13g2_inv_1
xcq8 q8 0 cparasitic c=10f
xlq9 ql9 q9 vdrv 0 sg13g2_inv_1
xcq9 q9 0 cparasitic c=10f
xlq10 ql10 q10 vdrv 0 sg13g2_inv_1
xcq10 q10 0 cparasitic c=10f
xlq11 ql11 q11 vdrv 0 sg13g2_inv_1
xcq11 q11 0 cparasitic c=10f
xlq12 ql12 q12 vdrv 0 sg13g2_inv_1
xcq12 q12 0 cparasitic c=10f
xlq13 ql13 q13 vdrv 0 sg13g2_inv_1
xcq13 q13 0 cparasitic c=10f
xlq14 ql14 q14 vdrv 0 sg13g2_inv_1
xcq14 q14 0 cparasitic c=10f
xlq15 ql15 q15 vdrv 0 sg13g2_inv_1
xcq15 q15 0 cparasitic c=10f

* macro xdutlow: supplies through a small source resistance
vvddlow vdd_srclow 0 {vdd}
rvddlow vdd_srclow vddlow 0.5
vvddalow vdda_srclow 0 {vdda}
rvddalow vdda_srclow vddalow 0.5

* inputs held low, PD high, RST_N high, from kit buffers
xbcelow celow 0 vdrv 0 sg13g2_buf_1
xbwelow welow 0 vdrv 0 sg13g2_buf_1
xba0low a0low 0 vdrv 0 sg13g2_buf_1
xba1low a1low 0 vdrv 0 sg13g2_buf_1
xba2low a2low 0 vdrv 0 sg13g2_buf_1
xba3low a3low 0 vdrv 0 sg13g2_buf_1
xbd0low d0low 0 vdrv 0 sg13g2_buf_1
xbd1low d1low 0 vdrv 0 sg13g2_buf_1
xbd2low d2low 0 vdrv 0 sg13g2_buf_1
xbd3low d3low 0 vdrv 0 sg13g2_buf_1
xbd4low d4low 0 vdrv 0 sg13g2_buf_1
xbd5low d5low 0 vdrv 0 sg13g2_buf_1
xbd6low d6low 0 vdrv 0 sg13g2_buf_1
xbd7low d7low 0 vdrv 0 sg13g2_buf_1
xbd8low d8low 0 vdrv 0 sg13g2_buf_1
xbd9low d9low 0 vdrv 0 sg13g2_buf_1
xbd10low d10low 0 vdrv 0 sg13g2_buf_1
xbd11low d11low 0 vdrv 0 sg13g2_buf_1
xbd12low d12low 0 vdrv 0 sg13g2_buf_1
xbd13low d13low 0 vdrv 0 sg13g2_buf_1
xbd14low d14low 0 vdrv 0 sg13g2_buf_1
xbd15low d15low 0 vdrv 0 sg13g2_buf_1
xbpdlow pdlow vdrv vdrv 0 sg13g2_buf_1
xbrstlow rst_nlow vdrv vdrv 0 sg13g2_buf_1

xdutlow clk_low celow welow a0low a1low a2low a3low d0low d1low d2low d3low d4low d5low d6low d7low d8low d9low d10low d11low d12low d13low d14low d15low
+ q0low q1low q2low q3low q4low q5low q6low q7low q8low q9low q10low q11low q12low q13low q14low q15low pdlow rst_nlow readylow vddlow vddalow 0 sram16x16

* Q loads
xlq0low ql0low q0low vdrv 0 sg13g2_inv_1
xcq0low q0low 0 cparasitic c=10f
xlq1low ql1low q1low vdrv 0 sg13g2_inv_1
xcq1low q1low 0 cparasitic c=10f
xlq2low ql2low q2low vdrv 0 sg13g2_inv_1
xcq2low q2low 0 cparasitic c=10f
xlq3low ql3low q3low vdrv 0 sg13g2_inv_1
xcq3low q3low 0 cparasitic c=10f
xlq4low ql4low q4low vdrv 0 sg13g2_inv_1
xcq4low q4low 0 cparasitic c=10f
xlq5low ql5low q5low vdrv 0 sg13g2_inv_1
xcq5low q5low 0 cparasitic c=10f
xlq6low ql6low q6low vdrv 0 sg13g2_inv_1
xcq6low q6low 0 cparasitic c=10f
xlq7low ql7low q7low vdrv 0 sg13g2_inv_1
xcq7low q7low 0 cparasitic c=10f
xlq8low ql8low q8low vdrv 0 sg13g2_inv_1
xcq8low q8low 0 cparasitic c=10f
xlq9low ql9low q9low vdrv 0 sg13g2_inv_1
xcq9low q9low 0 cparasitic c=10f
xlq10low ql10low q10low vdrv 0 sg13g2_inv_1
xcq10low q10low 0 cparasitic c=10f
xlq11low ql11low q11low vdrv 0 sg13g2_inv_1
xcq11low q11low 0 cparasitic c=10f
xlq12low ql12low q12low vdrv 0 sg13g2_inv_1
xcq12low q12low 0 cparasitic c=10f
xlq13low ql13low q13low vdrv 0 sg13g2_inv_1
xcq13low q13low 0 cparasitic c=10f
xlq14low ql14low q14low vdrv 0 sg13g2_inv_1
xcq14low q14low 0 cparasitic c=10f
xlq15low ql15low q15low vdrv 0 sg13g2_inv_1
xcq15low q15low 0 cparasitic c=10f

* starts from the operating point of the sleep state, so no uic
.save i(vvdd) i(vvdda) i(vvddlow) i(vvddalow) @n.xdut.xpower.xheader.xm5.nsg13_lv_pmos[ids]
.tran 0.1n {tstop} 0 0.5n
.end
