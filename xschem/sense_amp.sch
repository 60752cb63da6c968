v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch  Latch sense amplifier, PMOS isolated} -400 -400 0 0 0.3 0.3 {}
T {isolation, on while SAE low, narrow because it loads SAE in every read} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iso}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {isolation, matches M1} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=isob}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=SNB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {input pair, 0.36 um2, offset sigma simulated with its loads by the offset bench; small sense nodes cut the restore charge} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=SNB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=SN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matches M3} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=SNB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=foot}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {load pair, long L for matching, narrow to keep the sense nodes small} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=SNB}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
T {matches M5} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=SNB}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDP}
T {foot, kept at 1.2 um for the resolve at slow, where 0.8 um latched late} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=foot}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -200 0 0 {name=p8 lab=WEN}
C {opin.sym} -600 -180 0 0 {name=p4 lab=SN}
C {opin.sym} -600 -140 0 0 {name=p5 lab=SNB}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VSS}
T {write isolation, off while WEN is high so the sense nodes and the latch inputs stay high through a write; narrow because it loads WEN} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=WEN}
C {lab_pin.sym} 20 1170 0 1 {name=l92 lab=BL}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=iso}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=VDD}
T {matches M8} 240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l95 lab=WEN}
C {lab_pin.sym} 320 1170 0 1 {name=l96 lab=BLB}
C {lab_pin.sym} 320 1230 0 1 {name=l97 lab=isob}
C {lab_pin.sym} 320 1200 0 1 {name=l98 lab=VDD}
C {iopin.sym} -600 -20 0 0 {name=p99 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 320 270 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=foot}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VDDP}
T {foot precharge, holds the input pair off while SAE is low so it cannot short SN to SNB; minimum width, since it only has to charge the foot within the precharge phase} 240 350 0 0 0.15 0.15 {}
