v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {complement for two NAND inputs} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=a0b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {rise about equal to the fall} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=a0b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {as MNA0} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=a1b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {as MPA0} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=a1b}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDP}
T {two-high stack, 4 row_nor inputs and 40 um of wire} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=a1b}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=P0_N}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=x0}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {as MN0a} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=a0b}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=x0}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {deselect edge, same delay as the select} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP0a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=a1b}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=P0_N}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDP}
T {as MP0a} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP0b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=a0b}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=P0_N}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=a1b}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=P1_N}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=x1}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=A0}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MP1a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=a1b}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=P1_N}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP1b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=A0}
C {lab_pin.sym} 2020 270 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=P1_N}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=P2_N}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=x2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=a0b}
C {lab_pin.sym} 420 570 0 1 {name=l54 lab=x2}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=A1}
C {lab_pin.sym} 820 570 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=P2_N}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP2b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=a0b}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=VDDP}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=P2_N}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=A1}
C {lab_pin.sym} 1620 570 0 1 {name=l66 lab=P3_N}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=x3}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=A0}
C {lab_pin.sym} 2020 570 0 1 {name=l70 lab=x3}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP3a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=A1}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=P3_N}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP3b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l77 lab=A0}
C {lab_pin.sym} 420 870 0 1 {name=l78 lab=VDDP}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=P3_N}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDDP}
T {lines 1 to 3 are sized as line 0} -400 -300 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=A1}
C {opin.sym} -300 80 0 0 {name=p3 lab=P0_N}
C {opin.sym} -300 120 0 0 {name=p4 lab=P1_N}
C {opin.sym} -300 160 0 0 {name=p5 lab=P2_N}
C {opin.sym} -300 200 0 0 {name=p6 lab=P3_N}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
