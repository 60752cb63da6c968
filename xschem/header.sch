v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=sleep_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=sleep_n}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=SLEEP}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 230 -200 0 0 {name=l14 lab=sleep_n}
C {lab_pin.sym} 270 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 270 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M4 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 230 0 0 0 {name=l18 lab=sleep_n}
C {lab_pin.sym} 270 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l20 lab=VSS}
T {weak pull-down, header gate falls over a few ns to limit the rush current} 310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=M5 l=0.3u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -70 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 530 -100 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 570 -130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 570 -100 0 1 {name=l24 lab=VDD}
T {header: 64u/0.3u, long channel for on/off ratio, between 5 % drop at slow and 40 nA off at fast 85 C} 610 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 900 -70 0 1 {name=l26 lab=VSS}
T {VDDP decap} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -100 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 1050 -70 0 1 {name=l28 lab=VSS}
