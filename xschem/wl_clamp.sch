v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {holds only an undriven word line, small drain on it} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLAMP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=WL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=WL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CLAMP}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
