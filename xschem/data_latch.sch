v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=Q}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=D}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN_N}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
T {clocked input inverter} -60 -260 0 0 0.2 0.2 {}
T {D reaches gates only, so a pin held high asleep has no path into VDD} -60 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {1.5 times M1, so x rises about as fast as it falls} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=EN_N}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=in_p}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {as M3, next to x so that D moving while shut never reaches x} 60 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=in_n}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
T {as M1, next to x for the same reason} 60 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=in_n}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {width of the former pass gate, so the D pin load and the setup stay near} 60 190 0 0 0.15 0.15 {}
T {output} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=x}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDD}
T {the write driver gates and 40 um of wire settle within the low phase} 660 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=x}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VSS}
T {as before, two thirds of M6} 660 90 0 0 0.15 0.15 {}
T {keeper, a clocked inverter from Q back to x} 840 -300 0 0 0.2 0.2 {}
T {It is off while the input stage drives x, so it never fights D, and Q closes the loop, so no storage inverter is needed.} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l25 lab=keep_p}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 920 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=VDD}
T {smallest device, holds x against leakage for one cycle} 960 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l29 lab=x}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 920 -130 0 1 {name=l31 lab=keep_p}
C {lab_pin.sym} 920 -100 0 1 {name=l32 lab=VDD}
T {smallest, adds little load on EN} 960 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l33 lab=x}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=EN_N}
C {lab_pin.sym} 920 130 0 1 {name=l35 lab=keep_n}
C {lab_pin.sym} 920 100 0 1 {name=l36 lab=VSS}
T {smallest, adds little load on EN_N} 960 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=keep_n}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
T {smallest device, holds x against leakage for one cycle} 960 190 0 0 0.15 0.15 {}
