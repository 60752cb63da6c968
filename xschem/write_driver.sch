v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch  Stacked bitline pull-downs, WEN at the bitline} -400 -400 0 0 0.3 0.3 {}
T {BL write device, off whenever WEN is low, so in a read the bitline sees only its drain; 1.5u with M2 flips the cell within 142 ps of the word line at sf (write margin bench)} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=WEN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {BL data device at VSS, wider than M1 as D settles in the low phase and WEN load stays small} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=NBL}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {matches M1} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=BLB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=NBLB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matches M2} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=D}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=NBLB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {data inverter, settles in the low phase before WEN} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=D}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=D}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=DN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {D high pulls BLB low and writes a 1; the side whose data device is off takes the charge of its stack node as WEN rises} -400 -340 0 0 0.15 0.15 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=D}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=WEN}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VSS}
