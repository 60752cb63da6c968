v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch  Gated bitline drivers, both sides driven} -400 -400 0 0 0.3 0.3 {}
T {BL pull-down, alone at the bitline so an idle data change moves nothing; 25 fF below 0.1 V in 0.3 ns at sf} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PD_BL}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {BL pull-up, holds the high side against the flipping cell; n-well on VDD so asleep the bitline junctions stay reverse biased} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=PU_BL_N}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {matches M1} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=PD_BLB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=BLB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matches M2} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=PU_BLB_N}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=BLB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {data inverter, settles before WEN} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=D}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=D}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=DN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {NAND of WEN and D, low writes a 1} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=WEN}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=PU_BL_N}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=D}
C {lab_pin.sym} 320 270 0 1 {name=l30 lab=PU_BL_N}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VDDP}
T {WEN at the output, D settles first} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=WEN}
C {lab_pin.sym} 620 270 0 1 {name=l34 lab=PU_BL_N}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=D}
C {lab_pin.sym} 920 270 0 1 {name=l38 lab=S1}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=VSS}
T {NAND of WEN and DN, low writes a 0} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=WEN}
C {lab_pin.sym} 1220 270 0 1 {name=l42 lab=PU_BLB_N}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=VDDP}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l45 lab=DN}
C {lab_pin.sym} 1520 270 0 1 {name=l46 lab=PU_BLB_N}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=VDDP}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=WEN}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=PU_BLB_N}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l53 lab=DN}
C {lab_pin.sym} 320 570 0 1 {name=l54 lab=S2}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=VSS}
T {pull-down gate drivers, 1.5 fF each} 540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=PU_BLB_N}
C {lab_pin.sym} 620 570 0 1 {name=l58 lab=PD_BL}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=VDDP}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l61 lab=PU_BLB_N}
C {lab_pin.sym} 920 570 0 1 {name=l62 lab=PD_BL}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=PU_BL_N}
C {lab_pin.sym} 1220 570 0 1 {name=l66 lab=PD_BLB}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=VDDP}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l69 lab=PU_BL_N}
C {lab_pin.sym} 1520 570 0 1 {name=l70 lab=PD_BLB}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=VSS}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=D}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=WEN}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p99 lab=VDD}
