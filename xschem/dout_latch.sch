v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dout_latch.sch  Output latch, open only while SAE high} -400 -400 0 0 0.3 0.3 {}
T {low trip point, ignores the common dip of SN and SNB as the amplifier starts; small gate on the sense node} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn_low}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=SN}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=sn_low}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {matches M1} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=SNB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=snb_low}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=SNB}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=snb_low}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=CLAMP}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=clamp_n}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=CLAMP}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=clamp_n}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {set gate, NAND2, smallest SAE gates since SAE feeds 16 latches} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=set_n}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=snb_low}
C {lab_pin.sym} 320 270 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=set_n}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 620 270 0 1 {name=l34 lab=set_n}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=set_a}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=snb_low}
C {lab_pin.sym} 920 270 0 1 {name=l38 lab=set_a}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=VSS}
T {reset gate, NAND2, as the set gate} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 1220 270 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=reset_n}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l45 lab=sn_low}
C {lab_pin.sym} 1520 270 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=reset_n}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=SAE}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=reset_n}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=reset_a}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l53 lab=sn_low}
C {lab_pin.sym} 320 570 0 1 {name=l54 lab=reset_a}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=VSS}
T {latch, NAND2, only drives the NAND3} 540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=set_n}
C {lab_pin.sym} 620 570 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=qi}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l61 lab=qbi}
C {lab_pin.sym} 920 570 0 1 {name=l62 lab=VDDP}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=qi}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=set_n}
C {lab_pin.sym} 1220 570 0 1 {name=l66 lab=qi}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=qi_a}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l69 lab=qbi}
C {lab_pin.sym} 1520 570 0 1 {name=l70 lab=qi_a}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=VSS}
T {latch, NAND3 with the clamp, drives the Q driver} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=reset_n}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=qbi}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l77 lab=qi}
C {lab_pin.sym} 320 870 0 1 {name=l78 lab=VDDP}
C {lab_pin.sym} 320 930 0 1 {name=l79 lab=qbi}
C {lab_pin.sym} 320 900 0 1 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l81 lab=clamp_n}
C {lab_pin.sym} 620 870 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 620 930 0 1 {name=l83 lab=qbi}
C {lab_pin.sym} 620 900 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l85 lab=reset_n}
C {lab_pin.sym} 920 870 0 1 {name=l86 lab=qbi}
C {lab_pin.sym} 920 930 0 1 {name=l87 lab=qbi_a}
C {lab_pin.sym} 920 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l89 lab=qi}
C {lab_pin.sym} 1220 870 0 1 {name=l90 lab=qbi_a}
C {lab_pin.sym} 1220 930 0 1 {name=l91 lab=qbi_b}
C {lab_pin.sym} 1220 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l93 lab=clamp_n}
C {lab_pin.sym} 1520 870 0 1 {name=l94 lab=qbi_b}
C {lab_pin.sym} 1520 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l96 lab=VSS}
T {Q driver, 20 fF edge below 0.2 ns at slow} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M27 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=qbi}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=VDDP}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=Q}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l101 lab=qbi}
C {lab_pin.sym} 320 1170 0 1 {name=l102 lab=Q}
C {lab_pin.sym} 320 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l104 lab=VSS}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=SN}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=SNB}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=CLAMP}
C {opin.sym} -600 -140 0 0 {name=p5 lab=Q}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VSS}
T {set when SNB falls, reset when SN falls, both gated by SAE} -400 -360 0 0 0.2 0.2 {}
T {CLAMP forces qbi high, so Q=0 even while set is asserted} -400 -330 0 0 0.2 0.2 {}
