v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three-high stack, wide because its rise starts the word line} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {same as MP1} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=B}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=s1}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {WLEN_N next to Y, the stack above is charged already; narrow since WLEN_N carries 17 of it} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=C}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=s2}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDP}
T {small, the fall only ends the word line} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {same as MN1} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=B}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {ends the read word line on DONE} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=C}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {ipin.sym} -300 40 0 0 {name=p2 lab=B}
C {ipin.sym} -300 80 0 0 {name=p3 lab=C}
C {opin.sym} -300 120 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
