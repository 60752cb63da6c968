v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch  Bitline precharge and equaliser} -400 -400 0 0 0.3 0.3 {}
T {restores 25 fF in well under 2 ns at slow; n-wells of M1 to M3 on VDD, so asleep the floating bitlines do not drain into the collapsed VDDP} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {matches M1} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {equaliser, evens the pair after a write} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=PRE_N}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=BLB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -600 -140 0 0 {name=p99 lab=VDD}
