* row_decoder.sp  Row decoder and word-line drivers of sram16x16
* ==============================================================================

.include ../build/xschem/predecoder.spice
.include ../build/xschem/row_nor.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/wl_clamp.spice

* ==============================================================================
* row_decoder
* ==============================================================================
.subckt row_decoder A0 A1 A2 A3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* predecode, low and high address pairs
xpre_low  A0 A1 low0_n  low1_n  low2_n  low3_n  VDDP VSS predecoder
xpre_high A2 A3 high0_n high1_n high2_n high3_n VDDP VSS predecoder
xpre_wires low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n VSS predecode_wires

* row 0
xnor0     low0_n high0_n WLEN_N sel0   VDDP VSS row_nor
xdrv0     sel0   WL0   VDDP VSS wl_driver
xclamp0   WL0   CLAMP VSS wl_clamp

* row 1
xnor1     low1_n high0_n WLEN_N sel1   VDDP VSS row_nor
xdrv1     sel1   WL1   VDDP VSS wl_driver
xclamp1   WL1   CLAMP VSS wl_clamp

* row 2
xnor2     low2_n high0_n WLEN_N sel2   VDDP VSS row_nor
xdrv2     sel2   WL2   VDDP VSS wl_driver
xclamp2   WL2   CLAMP VSS wl_clamp

* row 3
xnor3     low3_n high0_n WLEN_N sel3   VDDP VSS row_nor
xdrv3     sel3   WL3   VDDP VSS wl_driver
xclamp3   WL3   CLAMP VSS wl_clamp

* row 4
xnor4     low0_n high1_n WLEN_N sel4   VDDP VSS row_nor
xdrv4     sel4   WL4   VDDP VSS wl_driver
xclamp4   WL4   CLAMP VSS wl_clamp

* row 5
xnor5     low1_n high1_n WLEN_N sel5   VDDP VSS row_nor
xdrv5     sel5   WL5   VDDP VSS wl_driver
xclamp5   WL5   CLAMP VSS wl_clamp

* row 6
xnor6     low2_n high1_n WLEN_N sel6   VDDP VSS row_nor
xdrv6     sel6   WL6   VDDP VSS wl_driver
xclamp6   WL6   CLAMP VSS wl_clamp

* row 7
xnor7     low3_n high1_n WLEN_N sel7   VDDP VSS row_nor
xdrv7     sel7   WL7   VDDP VSS wl_driver
xclamp7   WL7   CLAMP VSS wl_clamp

* row 8
xnor8     low0_n high2_n WLEN_N sel8   VDDP VSS row_nor
xdrv8     sel8   WL8   VDDP VSS wl_driver
xclamp8   WL8   CLAMP VSS wl_clamp

* row 9
xnor9     low1_n high2_n WLEN_N sel9   VDDP VSS row_nor
xdrv9     sel9   WL9   VDDP VSS wl_driver
xclamp9   WL9   CLAMP VSS wl_clamp

* row 10
xnor10    low2_n high2_n WLEN_N sel10  VDDP VSS row_nor
xdrv10    sel10  WL10  VDDP VSS wl_driver
xclamp10  WL10  CLAMP VSS wl_clamp

* row 11
xnor11    low3_n high2_n WLEN_N sel11  VDDP VSS row_nor
xdrv11    sel11  WL11  VDDP VSS wl_driver
xclamp11  WL11  CLAMP VSS wl_clamp

* row 12
xnor12    low0_n high3_n WLEN_N sel12  VDDP VSS row_nor
xdrv12    sel12  WL12  VDDP VSS wl_driver
xclamp12  WL12  CLAMP VSS wl_clamp

* row 13
xnor13    low1_n high3_n WLEN_N sel13  VDDP VSS row_nor
xdrv13    sel13  WL13  VDDP VSS wl_driver
xclamp13  WL13  CLAMP VSS wl_clamp

* row 14
xnor14    low2_n high3_n WLEN_N sel14  VDDP VSS row_nor
xdrv14    sel14  WL14  VDDP VSS wl_driver
xclamp14  WL14  CLAMP VSS wl_clamp

* row 15
xnor15    low3_n high3_n WLEN_N sel15  VDDP VSS row_nor
xdrv15    sel15  WL15  VDDP VSS wl_driver
xclamp15  WL15  CLAMP VSS wl_clamp

.ends row_decoder

* ==============================================================================
* Predecode lines, each 16 rows of 2.5 um in Metal2
* ==============================================================================
* Inside the decoder, because these nets never leave it.
.subckt predecode_wires low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n VSS
xc_low0_n   low0_n   VSS cparasitic c=6f
xc_low1_n   low1_n   VSS cparasitic c=6f
xc_low2_n   low2_n   VSS cparasitic c=6f
xc_low3_n   low3_n   VSS cparasitic c=6f
xc_high0_n  high0_n  VSS cparasitic c=6f
xc_high1_n  high1_n  VSS cparasitic c=6f
xc_high2_n  high2_n  VSS cparasitic c=6f
xc_high3_n  high3_n  VSS cparasitic c=6f
.ends predecode_wires

* ==============================================================================
* Wire loads of the row decoder
* ==============================================================================
* WLEN_N and CLAMP run the height of the 16 rows. Word-line wire is in sram_array_wires.
.subckt row_decoder_wires A0 A1 A2 A3 WLEN_N CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS
xc_wlen_n WLEN_N VSS cparasitic c=6f
xc_clamp  CLAMP  VSS cparasitic c=6f
.ends row_decoder_wires
