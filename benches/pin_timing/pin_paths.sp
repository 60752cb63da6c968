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
* Input path: the macro's input registers with the loads of their outputs
* ------------------------------------------------------------------------------

* The flip-flops drive the timing control and the row decoder, and the data
* latches the 16 columns, as in the macro. The columns also load WEN, PRE_N,
* SAE, CLAMP and SLEEP. No array is attached, so RBL stays precharged, SAE
* never rises and the bitlines carry only the column periphery.
.subckt input_path CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ READY CLAMP SLEEP CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 CLKP VDDP VDD VSS
xregs CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ READY CLAMP WEN CLKP CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 VDDP VSS input_registers

xtiming CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control
xtiming_wires CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control_wires
xrows A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder
xrows_wires A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder_wires
xcolumns BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PRE_N WEN SAE CLAMP SLEEP VDDP VSS VDD column_io
xcolumns_wires D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PRE_N WEN SAE CLAMP SLEEP VSS column_io_wires
.ends input_path
