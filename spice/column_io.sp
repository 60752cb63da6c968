* column_io.sp  Column periphery of sram16x16
* ==============================================================================

.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_amp.spice
.include ../build/xschem/dout_latch.spice
.include ../build/xschem/q_clamp.spice

* ------------------------------------------------------------------------------
* Sixteen columns
* ------------------------------------------------------------------------------
.subckt column_io BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PRE_N WEN SAE CLAMP SLEEP VDDP VSS VDD

* column 0
xpc0   BL0   BLB0  PRE_N VDDP VDD                precharge
xwd0   BL0   BLB0  D0    WEN   VDDP  VSS         write_driver
xsa0   BL0   BLB0  SAE WEN sn0   snb0  VDDP  VSS VDD sense_amp
xdl0   sn0   snb0  SAE   CLAMP Q0    VDDP  VSS   dout_latch
xqc0   Q0    SLEEP VSS                           q_clamp

* column 1
xpc1   BL1   BLB1  PRE_N VDDP VDD                precharge
xwd1   BL1   BLB1  D1    WEN   VDDP  VSS         write_driver
xsa1   BL1   BLB1  SAE WEN sn1   snb1  VDDP  VSS VDD sense_amp
xdl1   sn1   snb1  SAE   CLAMP Q1    VDDP  VSS   dout_latch
xqc1   Q1    SLEEP VSS                           q_clamp

* column 2
xpc2   BL2   BLB2  PRE_N VDDP VDD                precharge
xwd2   BL2   BLB2  D2    WEN   VDDP  VSS         write_driver
xsa2   BL2   BLB2  SAE WEN sn2   snb2  VDDP  VSS VDD sense_amp
xdl2   sn2   snb2  SAE   CLAMP Q2    VDDP  VSS   dout_latch
xqc2   Q2    SLEEP VSS                           q_clamp

* column 3
xpc3   BL3   BLB3  PRE_N VDDP VDD                precharge
xwd3   BL3   BLB3  D3    WEN   VDDP  VSS         write_driver
xsa3   BL3   BLB3  SAE WEN sn3   snb3  VDDP  VSS VDD sense_amp
xdl3   sn3   snb3  SAE   CLAMP Q3    VDDP  VSS   dout_latch
xqc3   Q3    SLEEP VSS                           q_clamp

* column 4
xpc4   BL4   BLB4  PRE_N VDDP VDD                precharge
xwd4   BL4   BLB4  D4    WEN   VDDP  VSS         write_driver
xsa4   BL4   BLB4  SAE WEN sn4   snb4  VDDP  VSS VDD sense_amp
xdl4   sn4   snb4  SAE   CLAMP Q4    VDDP  VSS   dout_latch
xqc4   Q4    SLEEP VSS                           q_clamp

* column 5
xpc5   BL5   BLB5  PRE_N VDDP VDD                precharge
xwd5   BL5   BLB5  D5    WEN   VDDP  VSS         write_driver
xsa5   BL5   BLB5  SAE WEN sn5   snb5  VDDP  VSS VDD sense_amp
xdl5   sn5   snb5  SAE   CLAMP Q5    VDDP  VSS   dout_latch
xqc5   Q5    SLEEP VSS                           q_clamp

* column 6
xpc6   BL6   BLB6  PRE_N VDDP VDD                precharge
xwd6   BL6   BLB6  D6    WEN   VDDP  VSS         write_driver
xsa6   BL6   BLB6  SAE WEN sn6   snb6  VDDP  VSS VDD sense_amp
xdl6   sn6   snb6  SAE   CLAMP Q6    VDDP  VSS   dout_latch
xqc6   Q6    SLEEP VSS                           q_clamp

* column 7
xpc7   BL7   BLB7  PRE_N VDDP VDD                precharge
xwd7   BL7   BLB7  D7    WEN   VDDP  VSS         write_driver
xsa7   BL7   BLB7  SAE WEN sn7   snb7  VDDP  VSS VDD sense_amp
xdl7   sn7   snb7  SAE   CLAMP Q7    VDDP  VSS   dout_latch
xqc7   Q7    SLEEP VSS                           q_clamp

* column 8
xpc8   BL8   BLB8  PRE_N VDDP VDD                precharge
xwd8   BL8   BLB8  D8    WEN   VDDP  VSS         write_driver
xsa8   BL8   BLB8  SAE WEN sn8   snb8  VDDP  VSS VDD sense_amp
xdl8   sn8   snb8  SAE   CLAMP Q8    VDDP  VSS   dout_latch
xqc8   Q8    SLEEP VSS                           q_clamp

* column 9
xpc9   BL9   BLB9  PRE_N VDDP VDD                precharge
xwd9   BL9   BLB9  D9    WEN   VDDP  VSS         write_driver
xsa9   BL9   BLB9  SAE WEN sn9   snb9  VDDP  VSS VDD sense_amp
xdl9   sn9   snb9  SAE   CLAMP Q9    VDDP  VSS   dout_latch
xqc9   Q9    SLEEP VSS                           q_clamp

* column 10
xpc10  BL10  BLB10 PRE_N VDDP VDD                precharge
xwd10  BL10  BLB10 D10   WEN   VDDP  VSS         write_driver
xsa10  BL10  BLB10 SAE WEN sn10  snb10 VDDP  VSS VDD sense_amp
xdl10  sn10  snb10 SAE   CLAMP Q10   VDDP  VSS   dout_latch
xqc10  Q10   SLEEP VSS                           q_clamp

* column 11
xpc11  BL11  BLB11 PRE_N VDDP VDD                precharge
xwd11  BL11  BLB11 D11   WEN   VDDP  VSS         write_driver
xsa11  BL11  BLB11 SAE WEN sn11  snb11 VDDP  VSS VDD sense_amp
xdl11  sn11  snb11 SAE   CLAMP Q11   VDDP  VSS   dout_latch
xqc11  Q11   SLEEP VSS                           q_clamp

* column 12
xpc12  BL12  BLB12 PRE_N VDDP VDD                precharge
xwd12  BL12  BLB12 D12   WEN   VDDP  VSS         write_driver
xsa12  BL12  BLB12 SAE WEN sn12  snb12 VDDP  VSS VDD sense_amp
xdl12  sn12  snb12 SAE   CLAMP Q12   VDDP  VSS   dout_latch
xqc12  Q12   SLEEP VSS                           q_clamp

* column 13
xpc13  BL13  BLB13 PRE_N VDDP VDD                precharge
xwd13  BL13  BLB13 D13   WEN   VDDP  VSS         write_driver
xsa13  BL13  BLB13 SAE WEN sn13  snb13 VDDP  VSS VDD sense_amp
xdl13  sn13  snb13 SAE   CLAMP Q13   VDDP  VSS   dout_latch
xqc13  Q13   SLEEP VSS                           q_clamp

* column 14
xpc14  BL14  BLB14 PRE_N VDDP VDD                precharge
xwd14  BL14  BLB14 D14   WEN   VDDP  VSS         write_driver
xsa14  BL14  BLB14 SAE WEN sn14  snb14 VDDP  VSS VDD sense_amp
xdl14  sn14  snb14 SAE   CLAMP Q14   VDDP  VSS   dout_latch
xqc14  Q14   SLEEP VSS                           q_clamp

* column 15
xpc15  BL15  BLB15 PRE_N VDDP VDD                precharge
xwd15  BL15  BLB15 D15   WEN   VDDP  VSS         write_driver
xsa15  BL15  BLB15 SAE WEN sn15  snb15 VDDP  VSS VDD sense_amp
xdl15  sn15  snb15 SAE   CLAMP Q15   VDDP  VSS   dout_latch
xqc15  Q15   SLEEP VSS                           q_clamp

* periphery rail decoupling
* A MIM capacitor of 40 by 30 um, about 1.8 pF, to be drawn over the column
* strip, which is 44 um wide. It feeds the bitline restore after a write,
* which took VDDP 5.06 % down at fast with the header alone (run
* mg_access_fast), and it leaks nothing asleep.
xdecap VDDP VSS cap_cmim w=40u l=30u
.ends column_io

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Control lines cross 16 columns at about 2.5 um pitch plus 10 um to the
* timing block, 50 um at 0.2 fF/um. D and Q run about 20 um to the macro edge.
.subckt column_io_wires D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PRE_N WEN SAE CLAMP SLEEP VSS
xc_pre_n   PRE_N  VSS cparasitic c=10f
xc_wen     WEN    VSS cparasitic c=10f
xc_sae     SAE    VSS cparasitic c=10f
xc_clamp   CLAMP  VSS cparasitic c=10f
xc_sleep   SLEEP  VSS cparasitic c=10f
xc_d0      D0     VSS cparasitic c=4f
xc_d1      D1     VSS cparasitic c=4f
xc_d2      D2     VSS cparasitic c=4f
xc_d3      D3     VSS cparasitic c=4f
xc_d4      D4     VSS cparasitic c=4f
xc_d5      D5     VSS cparasitic c=4f
xc_d6      D6     VSS cparasitic c=4f
xc_d7      D7     VSS cparasitic c=4f
xc_d8      D8     VSS cparasitic c=4f
xc_d9      D9     VSS cparasitic c=4f
xc_d10     D10    VSS cparasitic c=4f
xc_d11     D11    VSS cparasitic c=4f
xc_d12     D12    VSS cparasitic c=4f
xc_d13     D13    VSS cparasitic c=4f
xc_d14     D14    VSS cparasitic c=4f
xc_d15     D15    VSS cparasitic c=4f
xc_q0      Q0     VSS cparasitic c=4f
xc_q1      Q1     VSS cparasitic c=4f
xc_q2      Q2     VSS cparasitic c=4f
xc_q3      Q3     VSS cparasitic c=4f
xc_q4      Q4     VSS cparasitic c=4f
xc_q5      Q5     VSS cparasitic c=4f
xc_q6      Q6     VSS cparasitic c=4f
xc_q7      Q7     VSS cparasitic c=4f
xc_q8      Q8     VSS cparasitic c=4f
xc_q9      Q9     VSS cparasitic c=4f
xc_q10     Q10    VSS cparasitic c=4f
xc_q11     Q11    VSS cparasitic c=4f
xc_q12     Q12    VSS cparasitic c=4f
xc_q13     Q13    VSS cparasitic c=4f
xc_q14     Q14    VSS cparasitic c=4f
xc_q15     Q15    VSS cparasitic c=4f
.ends column_io_wires
