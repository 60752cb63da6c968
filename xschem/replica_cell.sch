v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica_cell.sch  bitcell with q tied to VSS} -200 -260 0 0 0.3 0.3 {}
T {pull-down 0.35u, read SNM 106 mV worst of 30 at fs, 0.1 nA a cell less sleep leakage than 0.4u; L=0.13u as NMOS leakage rises with L} -200 180 0 0 0.2 0.2 {}
T {pull-up L=0.5u, 5x weaker than access at sf -40 C, 0.12 nA off} -200 -220 0 0 0.2 0.2 {}
T {access minimum size, sets read current} -420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -80 -130 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} -80 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l5 lab=qb}
C {lab_pin.sym} -80 70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 120 -130 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=qb}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 70 0 1 {name=l14 lab=qb}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l17 lab=WL}
C {lab_pin.sym} -280 -30 0 1 {name=l18 lab=BL}
C {lab_pin.sym} -280 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=BLB}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=VSS}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=VSS}
