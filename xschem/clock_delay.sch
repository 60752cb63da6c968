v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {long channel, stages set the delay to flip-flop plus predecode} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=d1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {twice MN1 for equal edges} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {as MN1} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=d2}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {as MP1} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDP}
T {minimum length, restores the edge} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNo1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=ob}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {twice MNo1} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPo1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=ob}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDP}
T {CLK_D to three gates and the replica precharge} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNo2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ob}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {twice MNo2} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPo2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=ob}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDP}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
