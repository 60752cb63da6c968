* cell_leakage  Kit cells, clock gate and header driver asleep at ff, 1.32 V, 85 C
* ==============================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/clock_gate.spice
.include ../build/xschem/header.spice
.option method=gear reltol=1e-4
.temp 85
.param vdd=1.32

* ------------------------------------------------------------------------------
* State setting
* ------------------------------------------------------------------------------

* Each cell has its own supply source. Flip-flops take Q on a clock edge at
* 2 ns and latches close at 4 ns; D then moves at 6 ns where the state asks
* for D unlike Q. Currents are averaged from 30 to 40 ns, and again from 1.9
* to 2 us. The clock gate needs the second window, because its falling enable
* pushes its stack nodes below VSS and they take microseconds to recover.
vhi  hi  0 {vdd}
vck  ck  0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
vckh ckh 0 pwl(0 0 2n 0 2.1n {vdd})
vgt  gt  0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
vgtn gtn 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
vd01 d01 0 pwl(0 0 6n 0 6.1n {vdd})
vd10 d10 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)

* ------------------------------------------------------------------------------
* Kit cells
* ------------------------------------------------------------------------------

* inv_1, inputs in port order
vinv_0 vdd_inv_0 0 {vdd}
xinv_0 o_inv_0 0 vdd_inv_0 0 sg13g2_inv_1
vinv_1 vdd_inv_1 0 {vdd}
xinv_1 o_inv_1 hi vdd_inv_1 0 sg13g2_inv_1

* buf_1, inputs in port order
vbuf_0 vdd_buf_0 0 {vdd}
xbuf_0 o_buf_0 0 vdd_buf_0 0 sg13g2_buf_1
vbuf_1 vdd_buf_1 0 {vdd}
xbuf_1 o_buf_1 hi vdd_buf_1 0 sg13g2_buf_1

* nand2_1, inputs in port order
vnand2_00 vdd_nand2_00 0 {vdd}
xnand2_00 o_nand2_00 0 0 vdd_nand2_00 0 sg13g2_nand2_1
vnand2_01 vdd_nand2_01 0 {vdd}
xnand2_01 o_nand2_01 0 hi vdd_nand2_01 0 sg13g2_nand2_1
vnand2_10 vdd_nand2_10 0 {vdd}
xnand2_10 o_nand2_10 hi 0 vdd_nand2_10 0 sg13g2_nand2_1
vnand2_11 vdd_nand2_11 0 {vdd}
xnand2_11 o_nand2_11 hi hi vdd_nand2_11 0 sg13g2_nand2_1

* nor2_1, inputs in port order
vnor2_00 vdd_nor2_00 0 {vdd}
xnor2_00 o_nor2_00 0 0 vdd_nor2_00 0 sg13g2_nor2_1
vnor2_01 vdd_nor2_01 0 {vdd}
xnor2_01 o_nor2_01 0 hi vdd_nor2_01 0 sg13g2_nor2_1
vnor2_10 vdd_nor2_10 0 {vdd}
xnor2_10 o_nor2_10 hi 0 vdd_nor2_10 0 sg13g2_nor2_1
vnor2_11 vdd_nor2_11 0 {vdd}
xnor2_11 o_nor2_11 hi hi vdd_nor2_11 0 sg13g2_nor2_1

* nand2b_1, inputs in port order
vnand2b_00 vdd_nand2b_00 0 {vdd}
xnand2b_00 o_nand2b_00 0 0 vdd_nand2b_00 0 sg13g2_nand2b_1
vnand2b_01 vdd_nand2b_01 0 {vdd}
xnand2b_01 o_nand2b_01 0 hi vdd_nand2b_01 0 sg13g2_nand2b_1
vnand2b_10 vdd_nand2b_10 0 {vdd}
xnand2b_10 o_nand2b_10 hi 0 vdd_nand2b_10 0 sg13g2_nand2b_1
vnand2b_11 vdd_nand2b_11 0 {vdd}
xnand2b_11 o_nand2b_11 hi hi vdd_nand2b_11 0 sg13g2_nand2b_1

* nor2b_1, inputs in port order
vnor2b_00 vdd_nor2b_00 0 {vdd}
xnor2b_00 o_nor2b_00 0 0 vdd_nor2b_00 0 sg13g2_nor2b_1
vnor2b_01 vdd_nor2b_01 0 {vdd}
xnor2b_01 o_nor2b_01 0 hi vdd_nor2b_01 0 sg13g2_nor2b_1
vnor2b_10 vdd_nor2b_10 0 {vdd}
xnor2b_10 o_nor2b_10 hi 0 vdd_nor2b_10 0 sg13g2_nor2b_1
vnor2b_11 vdd_nor2b_11 0 {vdd}
xnor2b_11 o_nor2b_11 hi hi vdd_nor2b_11 0 sg13g2_nor2b_1

* and2_1, inputs in port order
vand2_00 vdd_and2_00 0 {vdd}
xand2_00 o_and2_00 0 0 vdd_and2_00 0 sg13g2_and2_1
vand2_01 vdd_and2_01 0 {vdd}
xand2_01 o_and2_01 0 hi vdd_and2_01 0 sg13g2_and2_1
vand2_10 vdd_and2_10 0 {vdd}
xand2_10 o_and2_10 hi 0 vdd_and2_10 0 sg13g2_and2_1
vand2_11 vdd_and2_11 0 {vdd}
xand2_11 o_and2_11 hi hi vdd_and2_11 0 sg13g2_and2_1

* or2_1, inputs in port order
vor2_00 vdd_or2_00 0 {vdd}
xor2_00 o_or2_00 0 0 vdd_or2_00 0 sg13g2_or2_1
vor2_01 vdd_or2_01 0 {vdd}
xor2_01 o_or2_01 0 hi vdd_or2_01 0 sg13g2_or2_1
vor2_10 vdd_or2_10 0 {vdd}
xor2_10 o_or2_10 hi 0 vdd_or2_10 0 sg13g2_or2_1
vor2_11 vdd_or2_11 0 {vdd}
xor2_11 o_or2_11 hi hi vdd_or2_11 0 sg13g2_or2_1

* nand3_1, inputs in port order
vnand3_000 vdd_nand3_000 0 {vdd}
xnand3_000 o_nand3_000 0 0 0 vdd_nand3_000 0 sg13g2_nand3_1
vnand3_001 vdd_nand3_001 0 {vdd}
xnand3_001 o_nand3_001 0 0 hi vdd_nand3_001 0 sg13g2_nand3_1
vnand3_010 vdd_nand3_010 0 {vdd}
xnand3_010 o_nand3_010 0 hi 0 vdd_nand3_010 0 sg13g2_nand3_1
vnand3_011 vdd_nand3_011 0 {vdd}
xnand3_011 o_nand3_011 0 hi hi vdd_nand3_011 0 sg13g2_nand3_1
vnand3_100 vdd_nand3_100 0 {vdd}
xnand3_100 o_nand3_100 hi 0 0 vdd_nand3_100 0 sg13g2_nand3_1
vnand3_101 vdd_nand3_101 0 {vdd}
xnand3_101 o_nand3_101 hi 0 hi vdd_nand3_101 0 sg13g2_nand3_1
vnand3_110 vdd_nand3_110 0 {vdd}
xnand3_110 o_nand3_110 hi hi 0 vdd_nand3_110 0 sg13g2_nand3_1
vnand3_111 vdd_nand3_111 0 {vdd}
xnand3_111 o_nand3_111 hi hi hi vdd_nand3_111 0 sg13g2_nand3_1

* nor3_1, inputs in port order
vnor3_000 vdd_nor3_000 0 {vdd}
xnor3_000 o_nor3_000 0 0 0 vdd_nor3_000 0 sg13g2_nor3_1
vnor3_001 vdd_nor3_001 0 {vdd}
xnor3_001 o_nor3_001 0 0 hi vdd_nor3_001 0 sg13g2_nor3_1
vnor3_010 vdd_nor3_010 0 {vdd}
xnor3_010 o_nor3_010 0 hi 0 vdd_nor3_010 0 sg13g2_nor3_1
vnor3_011 vdd_nor3_011 0 {vdd}
xnor3_011 o_nor3_011 0 hi hi vdd_nor3_011 0 sg13g2_nor3_1
vnor3_100 vdd_nor3_100 0 {vdd}
xnor3_100 o_nor3_100 hi 0 0 vdd_nor3_100 0 sg13g2_nor3_1
vnor3_101 vdd_nor3_101 0 {vdd}
xnor3_101 o_nor3_101 hi 0 hi vdd_nor3_101 0 sg13g2_nor3_1
vnor3_110 vdd_nor3_110 0 {vdd}
xnor3_110 o_nor3_110 hi hi 0 vdd_nor3_110 0 sg13g2_nor3_1
vnor3_111 vdd_nor3_111 0 {vdd}
xnor3_111 o_nor3_111 hi hi hi vdd_nor3_111 0 sg13g2_nor3_1

* a21oi_1, inputs in port order
va21oi_000 vdd_a21oi_000 0 {vdd}
xa21oi_000 o_a21oi_000 0 0 0 vdd_a21oi_000 0 sg13g2_a21oi_1
va21oi_001 vdd_a21oi_001 0 {vdd}
xa21oi_001 o_a21oi_001 0 0 hi vdd_a21oi_001 0 sg13g2_a21oi_1
va21oi_010 vdd_a21oi_010 0 {vdd}
xa21oi_010 o_a21oi_010 0 hi 0 vdd_a21oi_010 0 sg13g2_a21oi_1
va21oi_011 vdd_a21oi_011 0 {vdd}
xa21oi_011 o_a21oi_011 0 hi hi vdd_a21oi_011 0 sg13g2_a21oi_1
va21oi_100 vdd_a21oi_100 0 {vdd}
xa21oi_100 o_a21oi_100 hi 0 0 vdd_a21oi_100 0 sg13g2_a21oi_1
va21oi_101 vdd_a21oi_101 0 {vdd}
xa21oi_101 o_a21oi_101 hi 0 hi vdd_a21oi_101 0 sg13g2_a21oi_1
va21oi_110 vdd_a21oi_110 0 {vdd}
xa21oi_110 o_a21oi_110 hi hi 0 vdd_a21oi_110 0 sg13g2_a21oi_1
va21oi_111 vdd_a21oi_111 0 {vdd}
xa21oi_111 o_a21oi_111 hi hi hi vdd_a21oi_111 0 sg13g2_a21oi_1

* o21ai_1, inputs in port order
vo21ai_000 vdd_o21ai_000 0 {vdd}
xo21ai_000 o_o21ai_000 0 0 0 vdd_o21ai_000 0 sg13g2_o21ai_1
vo21ai_001 vdd_o21ai_001 0 {vdd}
xo21ai_001 o_o21ai_001 0 0 hi vdd_o21ai_001 0 sg13g2_o21ai_1
vo21ai_010 vdd_o21ai_010 0 {vdd}
xo21ai_010 o_o21ai_010 0 hi 0 vdd_o21ai_010 0 sg13g2_o21ai_1
vo21ai_011 vdd_o21ai_011 0 {vdd}
xo21ai_011 o_o21ai_011 0 hi hi vdd_o21ai_011 0 sg13g2_o21ai_1
vo21ai_100 vdd_o21ai_100 0 {vdd}
xo21ai_100 o_o21ai_100 hi 0 0 vdd_o21ai_100 0 sg13g2_o21ai_1
vo21ai_101 vdd_o21ai_101 0 {vdd}
xo21ai_101 o_o21ai_101 hi 0 hi vdd_o21ai_101 0 sg13g2_o21ai_1
vo21ai_110 vdd_o21ai_110 0 {vdd}
xo21ai_110 o_o21ai_110 hi hi 0 vdd_o21ai_110 0 sg13g2_o21ai_1
vo21ai_111 vdd_o21ai_111 0 {vdd}
xo21ai_111 o_o21ai_111 hi hi hi vdd_o21ai_111 0 sg13g2_o21ai_1

* a21o_1, inputs in port order
va21o_000 vdd_a21o_000 0 {vdd}
xa21o_000 o_a21o_000 0 0 0 vdd_a21o_000 0 sg13g2_a21o_1
va21o_001 vdd_a21o_001 0 {vdd}
xa21o_001 o_a21o_001 0 0 hi vdd_a21o_001 0 sg13g2_a21o_1
va21o_010 vdd_a21o_010 0 {vdd}
xa21o_010 o_a21o_010 0 hi 0 vdd_a21o_010 0 sg13g2_a21o_1
va21o_011 vdd_a21o_011 0 {vdd}
xa21o_011 o_a21o_011 0 hi hi vdd_a21o_011 0 sg13g2_a21o_1
va21o_100 vdd_a21o_100 0 {vdd}
xa21o_100 o_a21o_100 hi 0 0 vdd_a21o_100 0 sg13g2_a21o_1
va21o_101 vdd_a21o_101 0 {vdd}
xa21o_101 o_a21o_101 hi 0 hi vdd_a21o_101 0 sg13g2_a21o_1
va21o_110 vdd_a21o_110 0 {vdd}
xa21o_110 o_a21o_110 hi hi 0 vdd_a21o_110 0 sg13g2_a21o_1
va21o_111 vdd_a21o_111 0 {vdd}
xa21o_111 o_a21o_111 hi hi hi vdd_a21o_111 0 sg13g2_a21o_1

* mux2_1, inputs in port order
vmux2_000 vdd_mux2_000 0 {vdd}
xmux2_000 o_mux2_000 0 0 0 vdd_mux2_000 0 sg13g2_mux2_1
vmux2_001 vdd_mux2_001 0 {vdd}
xmux2_001 o_mux2_001 0 0 hi vdd_mux2_001 0 sg13g2_mux2_1
vmux2_010 vdd_mux2_010 0 {vdd}
xmux2_010 o_mux2_010 0 hi 0 vdd_mux2_010 0 sg13g2_mux2_1
vmux2_011 vdd_mux2_011 0 {vdd}
xmux2_011 o_mux2_011 0 hi hi vdd_mux2_011 0 sg13g2_mux2_1
vmux2_100 vdd_mux2_100 0 {vdd}
xmux2_100 o_mux2_100 hi 0 0 vdd_mux2_100 0 sg13g2_mux2_1
vmux2_101 vdd_mux2_101 0 {vdd}
xmux2_101 o_mux2_101 hi 0 hi vdd_mux2_101 0 sg13g2_mux2_1
vmux2_110 vdd_mux2_110 0 {vdd}
xmux2_110 o_mux2_110 hi hi 0 vdd_mux2_110 0 sg13g2_mux2_1
vmux2_111 vdd_mux2_111 0 {vdd}
xmux2_111 o_mux2_111 hi hi hi vdd_mux2_111 0 sg13g2_mux2_1

* tie cells
vtiehi vdd_tiehi 0 {vdd}
xtiehi o_tiehi vdd_tiehi 0 sg13g2_tiehi
vtielo vdd_tielo 0 {vdd}
xtielo o_tielo vdd_tielo 0 sg13g2_tielo

* dfrbpq_1, name q Q d D clk CLK, RESET_B high; rst holds it in reset
vdfrbpq_q0d0c0 vdd_dfrbpq_q0d0c0 0 {vdd}
xdfrbpq_q0d0c0 o_dfrbpq_q0d0c0 ck 0 hi vdd_dfrbpq_q0d0c0 0 sg13g2_dfrbpq_1
vdfrbpq_q0d0c1 vdd_dfrbpq_q0d0c1 0 {vdd}
xdfrbpq_q0d0c1 o_dfrbpq_q0d0c1 ckh 0 hi vdd_dfrbpq_q0d0c1 0 sg13g2_dfrbpq_1
vdfrbpq_q0d1c0 vdd_dfrbpq_q0d1c0 0 {vdd}
xdfrbpq_q0d1c0 o_dfrbpq_q0d1c0 ck d01 hi vdd_dfrbpq_q0d1c0 0 sg13g2_dfrbpq_1
vdfrbpq_q0d1c1 vdd_dfrbpq_q0d1c1 0 {vdd}
xdfrbpq_q0d1c1 o_dfrbpq_q0d1c1 ckh d01 hi vdd_dfrbpq_q0d1c1 0 sg13g2_dfrbpq_1
vdfrbpq_q1d0c0 vdd_dfrbpq_q1d0c0 0 {vdd}
xdfrbpq_q1d0c0 o_dfrbpq_q1d0c0 ck d10 hi vdd_dfrbpq_q1d0c0 0 sg13g2_dfrbpq_1
vdfrbpq_q1d0c1 vdd_dfrbpq_q1d0c1 0 {vdd}
xdfrbpq_q1d0c1 o_dfrbpq_q1d0c1 ckh d10 hi vdd_dfrbpq_q1d0c1 0 sg13g2_dfrbpq_1
vdfrbpq_q1d1c0 vdd_dfrbpq_q1d1c0 0 {vdd}
xdfrbpq_q1d1c0 o_dfrbpq_q1d1c0 ck hi hi vdd_dfrbpq_q1d1c0 0 sg13g2_dfrbpq_1
vdfrbpq_q1d1c1 vdd_dfrbpq_q1d1c1 0 {vdd}
xdfrbpq_q1d1c1 o_dfrbpq_q1d1c1 ckh hi hi vdd_dfrbpq_q1d1c1 0 sg13g2_dfrbpq_1
vdfrbpq_rst_c0 vdd_dfrbpq_rst_c0 0 {vdd}
xdfrbpq_rst_c0 o_dfrbpq_rst_c0 ck hi 0 vdd_dfrbpq_rst_c0 0 sg13g2_dfrbpq_1
vdfrbpq_rst_c1 vdd_dfrbpq_rst_c1 0 {vdd}
xdfrbpq_rst_c1 o_dfrbpq_rst_c1 ckh hi 0 vdd_dfrbpq_rst_c1 0 sg13g2_dfrbpq_1

* latches, name q Q d D, closed after a pulse at 2 ns, or open
vdlhq_q0d0 vdd_dlhq_q0d0 0 {vdd}
xdlhq_q0d0 o_dlhq_q0d0 0 gt vdd_dlhq_q0d0 0 sg13g2_dlhq_1
vdlhq_q0d1 vdd_dlhq_q0d1 0 {vdd}
xdlhq_q0d1 o_dlhq_q0d1 d01 gt vdd_dlhq_q0d1 0 sg13g2_dlhq_1
vdlhq_q1d0 vdd_dlhq_q1d0 0 {vdd}
xdlhq_q1d0 o_dlhq_q1d0 d10 gt vdd_dlhq_q1d0 0 sg13g2_dlhq_1
vdlhq_q1d1 vdd_dlhq_q1d1 0 {vdd}
xdlhq_q1d1 o_dlhq_q1d1 hi gt vdd_dlhq_q1d1 0 sg13g2_dlhq_1
vdlhq_open_d0 vdd_dlhq_open_d0 0 {vdd}
xdlhq_open_d0 o_dlhq_open_d0 0 hi vdd_dlhq_open_d0 0 sg13g2_dlhq_1
vdlhq_open_d1 vdd_dlhq_open_d1 0 {vdd}
xdlhq_open_d1 o_dlhq_open_d1 hi hi vdd_dlhq_open_d1 0 sg13g2_dlhq_1
vdllrq_q0d0 vdd_dllrq_q0d0 0 {vdd}
xdllrq_q0d0 o_dllrq_q0d0 0 gtn hi vdd_dllrq_q0d0 0 sg13g2_dllrq_1
vdllrq_q0d1 vdd_dllrq_q0d1 0 {vdd}
xdllrq_q0d1 o_dllrq_q0d1 d01 gtn hi vdd_dllrq_q0d1 0 sg13g2_dllrq_1
vdllrq_q1d0 vdd_dllrq_q1d0 0 {vdd}
xdllrq_q1d0 o_dllrq_q1d0 d10 gtn hi vdd_dllrq_q1d0 0 sg13g2_dllrq_1
vdllrq_q1d1 vdd_dllrq_q1d1 0 {vdd}
xdllrq_q1d1 o_dllrq_q1d1 hi gtn hi vdd_dllrq_q1d1 0 sg13g2_dllrq_1
vdllrq_open_d0 vdd_dllrq_open_d0 0 {vdd}
xdllrq_open_d0 o_dllrq_open_d0 0 0 hi vdd_dllrq_open_d0 0 sg13g2_dllrq_1
vdllrq_open_d1 vdd_dllrq_open_d1 0 {vdd}
xdllrq_open_d1 o_dllrq_open_d1 hi 0 hi vdd_dllrq_open_d1 0 sg13g2_dllrq_1
vdllrq_rst vdd_dllrq_rst 0 {vdd}
xdllrq_rst o_dllrq_rst hi gtn 0 vdd_dllrq_rst 0 sg13g2_dllrq_1
vdlhrq_q0d0 vdd_dlhrq_q0d0 0 {vdd}
xdlhrq_q0d0 o_dlhrq_q0d0 0 gt hi vdd_dlhrq_q0d0 0 sg13g2_dlhrq_1
vdlhrq_q0d1 vdd_dlhrq_q0d1 0 {vdd}
xdlhrq_q0d1 o_dlhrq_q0d1 d01 gt hi vdd_dlhrq_q0d1 0 sg13g2_dlhrq_1
vdlhrq_q1d0 vdd_dlhrq_q1d0 0 {vdd}
xdlhrq_q1d0 o_dlhrq_q1d0 d10 gt hi vdd_dlhrq_q1d0 0 sg13g2_dlhrq_1
vdlhrq_q1d1 vdd_dlhrq_q1d1 0 {vdd}
xdlhrq_q1d1 o_dlhrq_q1d1 hi gt hi vdd_dlhrq_q1d1 0 sg13g2_dlhrq_1
vdlhrq_open_d0 vdd_dlhrq_open_d0 0 {vdd}
xdlhrq_open_d0 o_dlhrq_open_d0 0 hi hi vdd_dlhrq_open_d0 0 sg13g2_dlhrq_1
vdlhrq_open_d1 vdd_dlhrq_open_d1 0 {vdd}
xdlhrq_open_d1 o_dlhrq_open_d1 hi hi hi vdd_dlhrq_open_d1 0 sg13g2_dlhrq_1
vdlhrq_rst vdd_dlhrq_rst 0 {vdd}
xdlhrq_rst o_dlhrq_rst hi gt 0 vdd_dlhrq_rst 0 sg13g2_dlhrq_1

* ------------------------------------------------------------------------------
* Clock gate and header
* ------------------------------------------------------------------------------

* SLEEP rises at 3 ns with PD high and CLK low, which clears the enable; CLK
* then stays low (c0) or rises at 8 ns (c1)
vsl  sl  0 pwl(0 0 3n 0 3.1n {vdd})
vcg  cg  0 pwl(0 0 8n 0 8.1n {vdd})
vgate_asleep_c0 vdd_gate_asleep_c0 0 {vdd}
xgate_asleep_c0 0  hi sl g_asleep_c0 vdd_gate_asleep_c0 0 clock_gate
vgate_asleep_c1 vdd_gate_asleep_c1 0 {vdd}
xgate_asleep_c1 cg hi sl g_asleep_c1 vdd_gate_asleep_c1 0 clock_gate
vgate_awake_c0  vdd_gate_awake_c0  0 {vdd}
xgate_awake_c0  0  0  0  g_awake_c0  vdd_gate_awake_c0  0 clock_gate
vgate_awake_c1  vdd_gate_awake_c1  0 {vdd}
xgate_awake_c1  cg 0  0  g_awake_c1  vdd_gate_awake_c1  0 clock_gate

* header asleep with VDDP held at 0 V, and awake with VDDP at VDD
vheader_asleep vdd_header_asleep 0 {vdd}
vvddp_asleep   vddp_asleep       0 0
xheader_asleep hi vdd_header_asleep vddp_asleep 0 header
vheader_awake  vdd_header_awake  0 {vdd}
xheader_awake  0  vdd_header_awake  vdd_header_awake 0 header

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.05n 2u
echo "| Instance | VDD, 30 to 40 ns (nA) | VDD, 1.9 to 2 us (nA) |"
echo "|---|---|---|"
foreach name inv_0 inv_1 buf_0 buf_1 nand2_00 nand2_01 nand2_10 nand2_11 nor2_00 nor2_01 nor2_10 nor2_11 nand2b_00 nand2b_01 nand2b_10 nand2b_11 nor2b_00 nor2b_01 nor2b_10 nor2b_11 and2_00 and2_01 and2_10 and2_11 or2_00 or2_01 or2_10 or2_11 nand3_000 nand3_001 nand3_010 nand3_011 nand3_100 nand3_101 nand3_110 nand3_111 nor3_000 nor3_001 nor3_010 nor3_011 nor3_100 nor3_101 nor3_110 nor3_111 a21oi_000 a21oi_001 a21oi_010 a21oi_011 a21oi_100 a21oi_101 a21oi_110 a21oi_111 o21ai_000 o21ai_001 o21ai_010 o21ai_011 o21ai_100 o21ai_101 o21ai_110 o21ai_111 a21o_000 a21o_001 a21o_010 a21o_011 a21o_100 a21o_101 a21o_110 a21o_111 mux2_000 mux2_001 mux2_010 mux2_011 mux2_100 mux2_101 mux2_110 mux2_111 tiehi tielo dfrbpq_q0d0c0 dfrbpq_q0d0c1 dfrbpq_q0d1c0 dfrbpq_q0d1c1 dfrbpq_q1d0c0 dfrbpq_q1d0c1 dfrbpq_q1d1c0 dfrbpq_q1d1c1 dfrbpq_rst_c0 dfrbpq_rst_c1 dlhq_q0d0 dlhq_q0d1 dlhq_q1d0 dlhq_q1d1 dlhq_open_d0 dlhq_open_d1 dllrq_q0d0 dllrq_q0d1 dllrq_q1d0 dllrq_q1d1 dllrq_open_d0 dllrq_open_d1 dllrq_rst dlhrq_q0d0 dlhrq_q0d1 dlhrq_q1d0 dlhrq_q1d1 dlhrq_open_d0 dlhrq_open_d1 dlhrq_rst gate_asleep_c0 gate_asleep_c1 gate_awake_c0 gate_awake_c1 header_asleep header_awake
  meas tran leak avg i(v$name) from=30n to=40n
  let na = -leak*1e9
  meas tran settled avg i(v$name) from=1.9u to=2u
  let settled_na = -settled*1e9
  echo "| $name | $&na | $&settled_na |"
end
meas tran leak avg i(vvddp_asleep) from=30n to=40n
let na = leak*1e9
meas tran settled avg i(vvddp_asleep) from=1.9u to=2u
let settled_na = settled*1e9
echo "| header_asleep channel into VDDP | $&na | $&settled_na |"
.endc
.end
