* sram16x16.sp  Top level of the 16x16 SRAM macro

.include sram_array.sp
.include column_io.sp
.include row_decoder.sp
.include timing_control.sp
.include power_control.sp
.include input_registers.sp

* ==============================================================================
* sram16x16
* ==============================================================================
.subckt sram16x16 CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD RST_N READY VDD VDDA VSS

* power-down control, always-on
xpower CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS power_control

* input flip-flops, data latches and the periphery clock
xinputs CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ READY CLAMP WEN CLKP CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 VDDP VSS input_registers

* control, decoder, array and column periphery
xtiming CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control
xrows A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDDA VSS sram_array
xcolumns BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PRE_N WEN SAE CLAMP SLEEP VDDP VSS VDD column_io

* estimated wire loads
xrows_wires A_Q0 A_Q1 A_Q2 A_Q3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder_wires
xcolumns_wires D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PRE_N WEN SAE CLAMP SLEEP VSS column_io_wires
xtiming_wires CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS timing_control_wires
xpower_wires SLEEP CLAMP READY VSS power_control_wires

.ends sram16x16
