* input_registers.sp  Input flip-flops and data latches of sram16x16
* ==============================================================================

.include ../build/xschem/data_latch.spice

* ------------------------------------------------------------------------------
* Input registers
* ------------------------------------------------------------------------------
* Instanced by the top level and by the pin-timing input deck, which add the
* loads of the outputs.
.subckt input_registers CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ READY CLAMP WEN CLKP CE_Q WE_Q A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 VDDP VSS

* periphery clock, six flip-flops, the data gate and the timing control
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

* data registers, latches open in the low phase before a write
* DCLK rises only once WEN has fallen, so new data never reaches the write
* drivers while the word line of a write is still up. CLKP closes the latches
* at the edge, as a flip-flop would take D.
* In back-to-back writes the 16 latches flip in the low phase of the first
* write. WEN_D holds them shut two delay cells longer, so that they flip after
* the bitline restore and VDDP takes the two draws one after the other.
* The latches are the project's own, with a clocked inverter at D, so that the
* D pins reach only gates and cannot feed VDDP while it is off.
xdlinv   WE_N   WE     VDDP VSS sg13g2_inv_1
xdldly1  wen_d1 WEN    VDDP VSS sg13g2_dlygate4sd3_1
xdldly2  WEN_D  wen_d1 VDDP VSS sg13g2_dlygate4sd3_1
xdlgate  DCLK   CLKP   WEN  WE_N WEN_D VDDP VSS sg13g2_nor4_2
xdlgaten DCLK_N DCLK   VDDP VSS sg13g2_inv_2
xlatd0  D_Q0  D0  DCLK DCLK_N VDDP VSS data_latch
xlatd1  D_Q1  D1  DCLK DCLK_N VDDP VSS data_latch
xlatd2  D_Q2  D2  DCLK DCLK_N VDDP VSS data_latch
xlatd3  D_Q3  D3  DCLK DCLK_N VDDP VSS data_latch
xlatd4  D_Q4  D4  DCLK DCLK_N VDDP VSS data_latch
xlatd5  D_Q5  D5  DCLK DCLK_N VDDP VSS data_latch
xlatd6  D_Q6  D6  DCLK DCLK_N VDDP VSS data_latch
xlatd7  D_Q7  D7  DCLK DCLK_N VDDP VSS data_latch
xlatd8  D_Q8  D8  DCLK DCLK_N VDDP VSS data_latch
xlatd9  D_Q9  D9  DCLK DCLK_N VDDP VSS data_latch
xlatd10 D_Q10 D10 DCLK DCLK_N VDDP VSS data_latch
xlatd11 D_Q11 D11 DCLK DCLK_N VDDP VSS data_latch
xlatd12 D_Q12 D12 DCLK DCLK_N VDDP VSS data_latch
xlatd13 D_Q13 D13 DCLK DCLK_N VDDP VSS data_latch
xlatd14 D_Q14 D14 DCLK DCLK_N VDDP VSS data_latch
xlatd15 D_Q15 D15 DCLK DCLK_N VDDP VSS data_latch

* estimated wire loads
* Clock spine across 6 flip-flops, the data latch gate and the control, and the
* data latch enables along 16 latches, about 120 um of Metal2 in all;
* address and data from the flip-flops to the decoder and write drivers, 40 um each.
xcclk  CLKP   VSS cparasitic c=8f
xcdclk DCLK   VSS cparasitic c=10f
xcdclkn DCLK_N VSS cparasitic c=10f
xcce   CE_Q   VSS cparasitic c=6f
xcwe   WE_Q   VSS cparasitic c=6f
xca0   A_Q0   VSS cparasitic c=6f
xca1   A_Q1   VSS cparasitic c=6f
xca2   A_Q2   VSS cparasitic c=6f
xca3   A_Q3   VSS cparasitic c=6f
xcd0   D_Q0   VSS cparasitic c=6f
xcd1   D_Q1   VSS cparasitic c=6f
xcd2   D_Q2   VSS cparasitic c=6f
xcd3   D_Q3   VSS cparasitic c=6f
xcd4   D_Q4   VSS cparasitic c=6f
xcd5   D_Q5   VSS cparasitic c=6f
xcd6   D_Q6   VSS cparasitic c=6f
xcd7   D_Q7   VSS cparasitic c=6f
xcd8   D_Q8   VSS cparasitic c=6f
xcd9   D_Q9   VSS cparasitic c=6f
xcd10  D_Q10  VSS cparasitic c=6f
xcd11  D_Q11  VSS cparasitic c=6f
xcd12  D_Q12  VSS cparasitic c=6f
xcd13  D_Q13  VSS cparasitic c=6f
xcd14  D_Q14  VSS cparasitic c=6f
xcd15  D_Q15  VSS cparasitic c=6f
.ends input_registers
