v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {skewed, the fall of done_n fires SAE and raises WLEN_N} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=DONE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=done_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small, SAE fall is not timed} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=DONE}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=done_n}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {small, SAE fall is not timed} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=done_n}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=SAE}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {16 sense amplifiers and latches, about 90 fF} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPS2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=done_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=SAE}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDP}
T {three-high stack, its fall starts WLEN} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNW1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=CLK_D}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=wlx}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=w1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {as MNW1} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNW2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=CE_Q}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=w1}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=w2}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {as MNW1} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNW3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=done_n}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=w2}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {ends a write word line, not timed} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPW1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=CLK_D}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=wlx}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDP}
T {as MPW1} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPW2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=CE_Q}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=wlx}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDDP}
T {DONE path ends the read word line} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=done_n}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=VDDP}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=wlx}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDDP}
T {DONE edge, wide since the fall of wlen ends the read word line} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNW4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=wlx}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=wlen}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {WLEN rise into 12 um of gate, starts the word line with margin} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=wlx}
C {lab_pin.sym} 2020 270 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=wlen}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDDP}
T {NAND2 with MNW6 into 17 row_nor inputs and 40 um of wire, about 47 fF} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNW5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=wlen}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=WLEN_N}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=wk}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {holds WLEN_N once wlen has fallen} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPW5 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=wlen}
C {lab_pin.sym} 420 570 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=WLEN_N}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDDP}
T {WEN gate, RWL holds it until the word line is down} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=WE_Q}
C {lab_pin.sym} 820 570 0 1 {name=l58 lab=wen_n}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=e1}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {as MNE1} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=CE_Q}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=e1}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=e2}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {as MNE1} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=CLK_D}
C {lab_pin.sym} 1620 570 0 1 {name=l66 lab=e2}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSS}
T {as MNE1} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=RWL}
C {lab_pin.sym} 2020 570 0 1 {name=l70 lab=e2}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VSS}
T {WEN fall after a write} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=WE_Q}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=wen_n}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDP}
T {as MPE1} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l77 lab=CE_Q}
C {lab_pin.sym} 420 870 0 1 {name=l78 lab=VDDP}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=wen_n}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDDP}
T {two-high stack, WEN falls soon after RWL} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPE3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l81 lab=CLK_D}
C {lab_pin.sym} 820 870 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=e3}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VDDP}
T {as MPE3} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPE4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l85 lab=RWL}
C {lab_pin.sym} 1220 870 0 1 {name=l86 lab=e3}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=wen_n}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VDDP}
T {16 write drivers and write isolation, about 110 fF} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNE5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l89 lab=wen_n}
C {lab_pin.sym} 1620 870 0 1 {name=l90 lab=WEN}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
T {WEN rise with the word line, not on the read path} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPE5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l93 lab=wen_n}
C {lab_pin.sym} 2020 870 0 1 {name=l94 lab=VDDP}
C {lab_pin.sym} 2020 930 0 1 {name=l95 lab=WEN}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VDDP}
T {PRE_N gate, holds precharge off until RWL and WEN fall} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=CE_Q}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=pre}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=p1}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {as MNP1} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=CLKP}
C {lab_pin.sym} 420 1170 0 1 {name=l102 lab=p1}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
T {as MNP1} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l105 lab=RWL}
C {lab_pin.sym} 820 1170 0 1 {name=l106 lab=p1}
C {lab_pin.sym} 820 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=VSS}
T {as MNP1} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=WEN}
C {lab_pin.sym} 1220 1170 0 1 {name=l110 lab=p1}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VSS}
T {idle precharge, not timed} 1640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 lab=CE_Q}
C {lab_pin.sym} 1620 1170 0 1 {name=l114 lab=VDDP}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=pre}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VDDP}
T {three-high stack, precharge returns soon after WEN} 2040 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 lab=CLKP}
C {lab_pin.sym} 2020 1170 0 1 {name=l118 lab=VDDP}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 lab=p2}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=VDDP}
T {as MPP2} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=RWL}
C {lab_pin.sym} 20 1470 0 1 {name=l122 lab=p2}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=p3}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VDDP}
T {as MPP2} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l125 lab=WEN}
C {lab_pin.sym} 420 1470 0 1 {name=l126 lab=p3}
C {lab_pin.sym} 420 1530 0 1 {name=l127 lab=pre}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=VDDP}
T {precharge on, 16 cells and wire, 4 ns of low phase} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l129 lab=pre}
C {lab_pin.sym} 820 1470 0 1 {name=l130 lab=PRE_N}
C {lab_pin.sym} 820 1530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=VSS}
T {precharge off at the edge, 50 fF} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l133 lab=pre}
C {lab_pin.sym} 1220 1470 0 1 {name=l134 lab=VDDP}
C {lab_pin.sym} 1220 1530 0 1 {name=l135 lab=PRE_N}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=VDDP}
T {foot of WLEN_N, opens on DONE with MPW6} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNW6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l137 lab=done_n}
C {lab_pin.sym} 20 1770 0 1 {name=l138 lab=wk}
C {lab_pin.sym} 20 1830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l140 lab=VSS}
T {DONE raises WLEN_N two stages early} 440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPW6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l141 lab=done_n}
C {lab_pin.sym} 420 1770 0 1 {name=l142 lab=VDDP}
C {lab_pin.sym} 420 1830 0 1 {name=l143 lab=WLEN_N}
C {lab_pin.sym} 420 1800 0 1 {name=l144 lab=VDDP}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLKP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CLK_D}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CE_Q}
C {ipin.sym} -300 120 0 0 {name=p4 lab=WE_Q}
C {ipin.sym} -300 160 0 0 {name=p5 lab=DONE}
C {ipin.sym} -300 200 0 0 {name=p6 lab=RWL}
C {opin.sym} -300 240 0 0 {name=p7 lab=WLEN_N}
C {opin.sym} -300 280 0 0 {name=p8 lab=SAE}
C {opin.sym} -300 320 0 0 {name=p9 lab=WEN}
C {opin.sym} -300 360 0 0 {name=p10 lab=PRE_N}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VDDP}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS}
