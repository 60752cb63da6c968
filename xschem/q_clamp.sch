v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=Q}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=SLEEP}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=SLEEP}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
T {holds Q low against the unpowered Q driver, off in operation. Narrowest, because SLEEP holds its gate at VDD asleep and gate current counts against the leakage} 60 -20 0 0 0.2 0.2 {}
