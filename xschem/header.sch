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
T {SLEEP inverter PMOS 0.3/0.5, off asleep, 0.15 nA against 0.48 nA at L=0.2u} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 230 0 0 0 {name=l18 lab=sleep_n}
C {lab_pin.sym} 270 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l20 lab=VSS}
T {gate pull-down 0.6u, off asleep, weakest tried: VDDP reaches 95 % 9.8 ns after SLEEP falls at slow; minimum L, since NMOS off-current grows with L here} 310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=M5 l=0.5u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -70 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 530 -100 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 570 -130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 570 -100 0 1 {name=l24 lab=VDD}
T {header: 68u/0.5u in 34 fingers, best saturation current per off nA in the kit, 19.8 nA off at fast 85 C, VDDP at 95 % within 9.8 ns of SLEEP at slow} 610 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 900 -70 0 1 {name=l26 lab=VSS}
T {VDDP decap, eight 25 x 25 um MIM (7.5 pF), holds the drop of a bitline restore below 5 % at fast} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -100 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 1050 -70 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 1200 -70 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 -100 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -130 0 1 {name=l35 lab=VDDP}
C {lab_pin.sym} 1350 -70 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 1500 -70 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1650 -100 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -130 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 1650 -70 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C7 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 1800 -70 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1950 -100 0 0 {name=C8 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -130 0 1 {name=l43 lab=VDDP}
C {lab_pin.sym} 1950 -70 0 1 {name=l44 lab=VSS}
