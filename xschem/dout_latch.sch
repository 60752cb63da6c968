v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dout_latch.sch  Output latch, open only while SAE high} -400 -400 0 0 0.3 0.3 {}
T {low trip point, ignores the common dip of SN and SNB as the amplifier starts, small gate on the sense node} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn_low}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=SN}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=sn_low}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {matches M1} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=SNB}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=snb_low}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l13 lab=SNB}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 lab=snb_low}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {set stack, wide because qbi carries the Q driver gate and M19 fights it} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=snb_low}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=qbi}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=set_a}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {set foot, set_a is already low when snb_low rises} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l21 lab=SAE}
C {lab_pin.sym} 620 270 0 1 {name=l22 lab=set_a}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
T {reset stack, qi is a small node against the weak M17} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=sn_low}
C {lab_pin.sym} 1220 270 0 1 {name=l26 lab=qi}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=reset_a}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {reset foot, narrow because SAE feeds 16 latches} 1740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 1820 270 0 1 {name=l30 lab=reset_a}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
T {clamp, resets the latch while CLAMP is high. Narrowest, since CLAMP holds its gate at VDD asleep and only the weak M17 opposes it} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=CLAMP}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=qi}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {holds the set stack off, so CLAMP wins even while SAE is high} 540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l37 lab=CLAMP}
C {lab_pin.sym} 620 570 0 1 {name=l38 lab=snb_low}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=VSS}
T {weak and long, M7 and M9 pull qi low against it} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M17 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l41 lab=qbi}
C {lab_pin.sym} 1220 570 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 1220 630 0 1 {name=l43 lab=qi}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=VDDP}
T {holds qi low, smallest} 1740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l45 lab=qbi}
C {lab_pin.sym} 1820 570 0 1 {name=l46 lab=qi}
C {lab_pin.sym} 1820 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l48 lab=VSS}
T {raises qbi for the Q fall, weak enough that M5 and M6 pull qbi to 0.17 V against it at sf, -40 C} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=qi}
C {lab_pin.sym} 20 870 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=qbi}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VDDP}
T {holds qbi low, smallest} 540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l53 lab=qi}
C {lab_pin.sym} 620 870 0 1 {name=l54 lab=qbi}
C {lab_pin.sym} 620 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l56 lab=VSS}
T {Q driver, 20 fF edge below 0.2 ns at slow} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M27 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l57 lab=qbi}
C {lab_pin.sym} 1220 870 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 1220 930 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 1220 900 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l61 lab=qbi}
C {lab_pin.sym} 1820 870 0 1 {name=l62 lab=Q}
C {lab_pin.sym} 1820 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l64 lab=VSS}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=SN}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=SNB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=CLAMP}
C {opin.sym} -600 -140 0 0 {name=p5 lab=Q}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VSS}
T {set when SNB falls, reset when SN falls, both gated by SAE} -400 -360 0 0 0.2 0.2 {}
