* pin_paths.sp  Input and power-control paths of the macro pins
* ==============================================================================

* the macro's blocks and wire loads; only the ones instanced below are simulated
.include ../../spice/sram16x16.sp

* ------------------------------------------------------------------------------
* Power control with the loads of SLEEP, CLAMP and READY
* ------------------------------------------------------------------------------

* The output latches, clamps and wire loads are the ones of the macro top
* level, so the sequencer's flip-flops see their real output load. The latch
* inputs sit at the precharged level with SAE low.
.subckt control_path CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS
xpower CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS power_control
xpower_wires SLEEP CLAMP READY VSS power_control_wires

* column output latches and Q clamps
xdl0  VDDP VDDP VSS CLAMP q0  VDDP VSS dout_latch
xdl1  VDDP VDDP VSS CLAMP q1  VDDP VSS dout_latch
xdl2  VDDP VDDP VSS CLAMP q2  VDDP VSS dout_latch
xdl3  VDDP VDDP VSS CLAMP q3  VDDP VSS dout_latch
xdl4  VDDP VDDP VSS CLAMP q4  VDDP VSS dout_latch
xdl5  VDDP VDDP VSS CLAMP q5  VDDP VSS dout_latch
xdl6  VDDP VDDP VSS CLAMP q6  VDDP VSS dout_latch
xdl7  VDDP VDDP VSS CLAMP q7  VDDP VSS dout_latch
xdl8  VDDP VDDP VSS CLAMP q8  VDDP VSS dout_latch
xdl9  VDDP VDDP VSS CLAMP q9  VDDP VSS dout_latch
xdl10 VDDP VDDP VSS CLAMP q10 VDDP VSS dout_latch
xdl11 VDDP VDDP VSS CLAMP q11 VDDP VSS dout_latch
xdl12 VDDP VDDP VSS CLAMP q12 VDDP VSS dout_latch
xdl13 VDDP VDDP VSS CLAMP q13 VDDP VSS dout_latch
xdl14 VDDP VDDP VSS CLAMP q14 VDDP VSS dout_latch
xdl15 VDDP VDDP VSS CLAMP q15 VDDP VSS dout_latch
xqc0  q0  SLEEP VSS q_clamp
xqc1  q1  SLEEP VSS q_clamp
xqc2  q2  SLEEP VSS q_clamp
xqc3  q3  SLEEP VSS q_clamp
xqc4  q4  SLEEP VSS q_clamp
xqc5  q5  SLEEP VSS q_clamp
xqc6  q6  SLEEP VSS q_clamp
xqc7  q7  SLEEP VSS q_clamp
xqc8  q8  SLEEP VSS q_clamp
xqc9  q9  SLEEP VSS q_clamp
xqc10 q10 SLEEP VSS q_clamp
xqc11 q11 SLEEP VSS q_clamp
xqc12 q12 SLEEP VSS q_clamp
xqc13 q13 SLEEP VSS q_clamp
xqc14 q14 SLEEP VSS q_clamp
xqc15 q15 SLEEP VSS q_clamp

* word-line clamps of the 16 rows and the replica word line
xwc0  VSS CLAMP VSS wl_clamp
xwc1  VSS CLAMP VSS wl_clamp
xwc2  VSS CLAMP VSS wl_clamp
xwc3  VSS CLAMP VSS wl_clamp
xwc4  VSS CLAMP VSS wl_clamp
xwc5  VSS CLAMP VSS wl_clamp
xwc6  VSS CLAMP VSS wl_clamp
xwc7  VSS CLAMP VSS wl_clamp
xwc8  VSS CLAMP VSS wl_clamp
xwc9  VSS CLAMP VSS wl_clamp
xwc10 VSS CLAMP VSS wl_clamp
xwc11 VSS CLAMP VSS wl_clamp
xwc12 VSS CLAMP VSS wl_clamp
xwc13 VSS CLAMP VSS wl_clamp
xwc14 VSS CLAMP VSS wl_clamp
xwc15 VSS CLAMP VSS wl_clamp
xwcr  VSS CLAMP VSS wl_clamp

* CLAMP and SLEEP wire along the columns and rows
xcclamp_columns CLAMP VSS cparasitic c=10f
xcsleep_columns SLEEP VSS cparasitic c=10f
xcclamp_rows    CLAMP VSS cparasitic c=6f
.ends control_path

* ------------------------------------------------------------------------------
* Periphery gates that load the CLK pin, READY and CLAMP
* ------------------------------------------------------------------------------

* Stands for the input path in the power-control runs: the same three kit
* gates on the same nets, with the clock spine's wire on CLKP.
.subckt pin_loads CLK CE READY CLAMP VDDP VSS
xclkbuf CLKP CLK VDDP VSS sg13g2_buf_2
xceand CE_READY CE READY VDDP VSS sg13g2_and2_1
xclampn CLAMP_N CLAMP VDDP VSS sg13g2_inv_1
xcclk CLKP VSS cparasitic c=8f
.ends pin_loads

* ------------------------------------------------------------------------------
* Input path: clock buffer, input flip-flops, data latches and their loads
* ------------------------------------------------------------------------------

* The flip-flop outputs drive the timing control and the row decoder as in the
* macro. The data latches drive only their wire, since the write drivers
* load Q of a latch and not its clock or data.
.subckt input_path CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ READY CLAMP CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 DCLK CLKP VDDP VSS

* periphery clock
xclkbuf CLKP CLK VDDP VSS sg13g2_buf_2

* access enable, taken only while READY
xceand CE_READY CE READY VDDP VSS sg13g2_and2_1
xclampn CLAMP_N CLAMP VDDP VSS sg13g2_inv_1

* input flip-flops
xffce CE_Q CLKP CE_READY CLAMP_N VDDP VSS sg13g2_dfrbpq_1
xffwe WE_Q CLKP WE CLAMP_N VDDP VSS sg13g2_dfrbpq_1
xffa0 A_Q0 CLKP A0 VDDP VDDP VSS sg13g2_dfrbpq_1
xffa1 A_Q1 CLKP A1 VDDP VDDP VSS sg13g2_dfrbpq_1
xffa2 A_Q2 CLKP A2 VDDP VDDP VSS sg13g2_dfrbpq_1
xffa3 A_Q3 CLKP A3 VDDP VDDP VSS sg13g2_dfrbpq_1
xdlinv   WE_N   WE     VDDP VSS sg13g2_inv_1
xdldly1  wen_d1 WEN    VDDP VSS sg13g2_dlygate4sd3_1
xdldly2  WEN_D  wen_d1 VDDP VSS sg13g2_dlygate4sd3_1
xdlgate  DCLK   CLKP   WEN  WE_N WEN_D VDDP VSS sg13g2_nor4_2
xdlgaten DCLK_N DCLK   VDDP VSS sg13g2_inv_2
xlatd0 D_Q0 D0 DCLK DCLK_N VDDP VSS data_latch
xlatd1 D_Q1 D1 DCLK DCLK_N VDDP VSS data_latch
xlatd2 D_Q2 D2 DCLK DCLK_N VDDP VSS data_latch
xlatd3 D_Q3 D3 DCLK DCLK_N VDDP VSS data_latch
xlatd4 D_Q4 D4 DCLK DCLK_N VDDP VSS data_latch
xlatd5 D_Q5 D5 DCLK DCLK_N VDDP VSS data_latch
xlatd6 D_Q6 D6 DCLK DCLK_N VDDP VSS data_latch
xlatd7 D_Q7 D7 DCLK DCLK_N VDDP VSS data_latch
xlatd8 D_Q8 D8 DCLK DCLK_N VDDP VSS data_latch
xlatd9 D_Q9 D9 DCLK DCLK_N VDDP VSS data_latch
xlatd10 D_Q10 D10 DCLK DCLK_N VDDP VSS data_latch
xlatd11 D_Q11 D11 DCLK DCLK_N VDDP VSS data_latch
xlatd12 D_Q12 D12 DCLK DCLK_N VDDP VSS data_latch
xlatd13 D_Q13 D13 DCLK DCLK_N VDDP VSS data_latch
xlatd14 D_Q14 D14 DCLK DCLK_N VDDP VSS data_latch
xlatd15 D_Q15 D15 DCLK DCLK_N VDDP VSS data_latch

* control and decoder as loads; RBL stays precharged, since no array is attached
xtiming CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control
xtiming_wires CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control_wires
xrows A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder
xrows_wires A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder_wires
xtop_wires CLKP DCLK DCLK_N CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 VSS sram16x16_wires
.ends input_path
