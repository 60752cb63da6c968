v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {restores RBL in the low phase, small drain on RBL} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK_D}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {NOR2 detector, the stack ratio sets the trip near VDD/2} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=RBL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=DONE}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {holds DONE low in a write} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=WE_Q}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=DONE}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {wide stack puts the trip above VDD/2 at tt} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=WE_Q}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDP}
T {as MPD1} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=RBL}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=DONE}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDP}
C {iopin.sym} -300 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CLK_D}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WE_Q}
C {opin.sym} -300 120 0 0 {name=p4 lab=DONE}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
