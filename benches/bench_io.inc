* bench_io.inc  Bench supplies, input drivers and output loads around xdut

* supplies through a small source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
rvdda vdda_src vdda 0.5
vdrv vdrv 0 {vdd}

* clock, 100 MHz, first rising edge at 5 ns
vclk_in clk_in 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
xbclk clk clk_in vdrv 0 sg13g2_buf_4

* input drivers on their own supply
xbce ce ce_in vdrv 0 sg13g2_buf_1
xbwe we we_in vdrv 0 sg13g2_buf_1
xbpd pd pd_in vdrv 0 sg13g2_buf_1
xbrst rst_n rst_n_in vdrv 0 sg13g2_buf_1
xba0 a0 a0_in vdrv 0 sg13g2_buf_1
xba1 a1 a1_in vdrv 0 sg13g2_buf_1
xba2 a2 a2_in vdrv 0 sg13g2_buf_1
xba3 a3 a3_in vdrv 0 sg13g2_buf_1
xbd0 d0 d0_in vdrv 0 sg13g2_buf_1
xbd1 d1 d1_in vdrv 0 sg13g2_buf_1
xbd2 d2 d2_in vdrv 0 sg13g2_buf_1
xbd3 d3 d3_in vdrv 0 sg13g2_buf_1
xbd4 d4 d4_in vdrv 0 sg13g2_buf_1
xbd5 d5 d5_in vdrv 0 sg13g2_buf_1
xbd6 d6 d6_in vdrv 0 sg13g2_buf_1
xbd7 d7 d7_in vdrv 0 sg13g2_buf_1
xbd8 d8 d8_in vdrv 0 sg13g2_buf_1
xbd9 d9 d9_in vdrv 0 sg13g2_buf_1
xbd10 d10 d10_in vdrv 0 sg13g2_buf_1
xbd11 d11 d11_in vdrv 0 sg13g2_buf_1
xbd12 d12 d12_in vdrv 0 sg13g2_buf_1
xbd13 d13 d13_in vdrv 0 sg13g2_buf_1
xbd14 d14 d14_in vdrv 0 sg13g2_buf_1
xbd15 d15 d15_in vdrv 0 sg13g2_buf_1

* macro
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n ready vdd vdda 0 sram16x16

* Q loads: a kit inverter input and 10 fF of wire
xlq0 ql0 q0 vdrv 0 sg13g2_inv_1
xlq1 ql1 q1 vdrv 0 sg13g2_inv_1
xlq2 ql2 q2 vdrv 0 sg13g2_inv_1
xlq3 ql3 q3 vdrv 0 sg13g2_inv_1
xlq4 ql4 q4 vdrv 0 sg13g2_inv_1
xlq5 ql5 q5 vdrv 0 sg13g2_inv_1
xlq6 ql6 q6 vdrv 0 sg13g2_inv_1
xlq7 ql7 q7 vdrv 0 sg13g2_inv_1
xlq8 ql8 q8 vdrv 0 sg13g2_inv_1
xlq9 ql9 q9 vdrv 0 sg13g2_inv_1
xlq10 ql10 q10 vdrv 0 sg13g2_inv_1
xlq11 ql11 q11 vdrv 0 sg13g2_inv_1
xlq12 ql12 q12 vdrv 0 sg13g2_inv_1
xlq13 ql13 q13 vdrv 0 sg13g2_inv_1
xlq14 ql14 q14 vdrv 0 sg13g2_inv_1
xlq15 ql15 q15 vdrv 0 sg13g2_inv_1
xcq0 q0 0 cparasitic c=10f
xcq1 q1 0 cparasitic c=10f
xcq2 q2 0 cparasitic c=10f
xcq3 q3 0 cparasitic c=10f
xcq4 q4 0 cparasitic c=10f
xcq5 q5 0 cparasitic c=10f
xcq6 q6 0 cparasitic c=10f
xcq7 q7 0 cparasitic c=10f
xcq8 q8 0 cparasitic c=10f
xcq9 q9 0 cparasitic c=10f
xcq10 q10 0 cparasitic c=10f
xcq11 q11 0 cparasitic c=10f
xcq12 q12 0 cparasitic c=10f
xcq13 q13 0 cparasitic c=10f
xcq14 q14 0 cparasitic c=10f
xcq15 q15 0 cparasitic c=10f
