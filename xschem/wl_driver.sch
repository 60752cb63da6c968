v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fall of wlb starts the word line} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=wlb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {rise of wlb ends the read word line, wide so the low bitline stops early} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=wlb}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {word-line fall, stops the bitline swing; only the selected row switches it} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=wlb}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=WL}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {20 fF of word line in 0.1 ns at slow} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=wlb}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=WL}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDP}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=WL}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
