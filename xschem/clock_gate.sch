v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=PD}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=SLEEP}
C {opin.sym} -600 -280 0 0 {name=p4 lab=GCLK}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
T {All gates static on VDD. Asleep (PD and SLEEP high) CLK reaches only gates whose other input holds the output, so no node toggles.} -600 -510 0 0 0.2 0.2 {}
T {The holding device of each stack sits at the rail end. At the output end it would be turned on by CLK kicking the stack node past the rail, which pumped 18 nA from VDD at fast 85 C.} -600 -480 0 0 0.2 0.2 {}
T {Enable logic only has to settle in a low phase: NMOS 0.15/0.13, PMOS 0.3/0.2, and 0.3/0.5 where it is off asleep (M1, M2, M7, M15, M19), 0.15 against 0.48 nA at fast 85 C.} -600 -450 0 0 0.2 0.2 {}
T {a_n = !(PD & SLEEP)} 210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l7 lab=a_n}
C {lab_pin.sym} 230 -200 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 270 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 270 -200 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -70 0 1 {name=l11 lab=a_n}
C {lab_pin.sym} 230 -100 0 0 {name=l12 lab=SLEEP}
C {lab_pin.sym} 270 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l15 lab=a_n}
C {lab_pin.sym} 230 0 0 0 {name=l16 lab=PD}
C {lab_pin.sym} 270 30 0 1 {name=l17 lab=x1}
C {lab_pin.sym} 270 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 230 100 0 0 {name=l20 lab=SLEEP}
C {lab_pin.sym} 270 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l22 lab=VSS}
T {a = PD & SLEEP} 460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l23 lab=a}
C {lab_pin.sym} 480 -200 0 0 {name=l24 lab=a_n}
C {lab_pin.sym} 520 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=a}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=a_n}
C {lab_pin.sym} 520 30 0 1 {name=l29 lab=x4}
C {lab_pin.sym} 520 0 0 1 {name=l30 lab=VSS}
T {set = !(CLK | a)} 710 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -170 0 1 {name=l31 lab=y1}
C {lab_pin.sym} 730 -200 0 0 {name=l32 lab=a}
C {lab_pin.sym} 770 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 770 -200 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M8 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 1 {name=l35 lab=set}
C {lab_pin.sym} 730 -100 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} 770 -130 0 1 {name=l37 lab=y1}
C {lab_pin.sym} 770 -100 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l39 lab=set}
C {lab_pin.sym} 730 0 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 770 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l43 lab=set}
C {lab_pin.sym} 730 100 0 0 {name=l44 lab=a}
C {lab_pin.sym} 770 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l46 lab=VSS}
T {c_n = !(a & en)} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M11 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=c_n}
C {lab_pin.sym} 980 -200 0 0 {name=l48 lab=a}
C {lab_pin.sym} 1020 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M12 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 lab=c_n}
C {lab_pin.sym} 980 -100 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1020 -130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l55 lab=c_n}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=a}
C {lab_pin.sym} 1020 30 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 1020 0 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l59 lab=x2}
C {lab_pin.sym} 980 100 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1020 130 0 1 {name=l61 lab=x3}
C {lab_pin.sym} 1020 100 0 1 {name=l62 lab=VSS}
T {clr = !(CLK | c_n)} 1210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -170 0 1 {name=l63 lab=y2}
C {lab_pin.sym} 1230 -200 0 0 {name=l64 lab=c_n}
C {lab_pin.sym} 1270 -230 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1270 -200 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=M16 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -70 0 1 {name=l67 lab=clr}
C {lab_pin.sym} 1230 -100 0 0 {name=l68 lab=CLK}
C {lab_pin.sym} 1270 -130 0 1 {name=l69 lab=y2}
C {lab_pin.sym} 1270 -100 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l71 lab=clr}
C {lab_pin.sym} 1230 0 0 0 {name=l72 lab=CLK}
C {lab_pin.sym} 1270 30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1270 0 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l75 lab=clr}
C {lab_pin.sym} 1230 100 0 0 {name=l76 lab=c_n}
C {lab_pin.sym} 1270 130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1270 100 0 1 {name=l78 lab=VSS}
T {en = !(clr | enb)} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l79 lab=y3}
C {lab_pin.sym} 1480 -200 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1520 -230 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1520 -200 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M20 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l83 lab=en}
C {lab_pin.sym} 1480 -100 0 0 {name=l84 lab=clr}
C {lab_pin.sym} 1520 -130 0 1 {name=l85 lab=y3}
C {lab_pin.sym} 1520 -100 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l87 lab=en}
C {lab_pin.sym} 1480 0 0 0 {name=l88 lab=clr}
C {lab_pin.sym} 1520 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l91 lab=en}
C {lab_pin.sym} 1480 100 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 1520 130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l94 lab=VSS}
T {enb = !(set | en)} 1710 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=M23 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -170 0 1 {name=l95 lab=y4}
C {lab_pin.sym} 1730 -200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 1770 -230 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1770 -200 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -100 0 0 {name=M24 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -70 0 1 {name=l99 lab=enb}
C {lab_pin.sym} 1730 -100 0 0 {name=l100 lab=set}
C {lab_pin.sym} 1770 -130 0 1 {name=l101 lab=y4}
C {lab_pin.sym} 1770 -100 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l103 lab=enb}
C {lab_pin.sym} 1730 0 0 0 {name=l104 lab=set}
C {lab_pin.sym} 1770 30 0 1 {name=l105 lab=x6}
C {lab_pin.sym} 1770 0 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 1 {name=l107 lab=enb}
C {lab_pin.sym} 1730 100 0 0 {name=l108 lab=en}
C {lab_pin.sym} 1770 130 0 1 {name=l109 lab=x7}
C {lab_pin.sym} 1770 100 0 1 {name=l110 lab=VSS}
T {gclk_n = !(CLK & en)} 1960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l111 lab=gclk_n}
C {lab_pin.sym} 1980 -200 0 0 {name=l112 lab=CLK}
C {lab_pin.sym} 2020 -230 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2020 -200 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l115 lab=gclk_n}
C {lab_pin.sym} 1980 -100 0 0 {name=l116 lab=en}
C {lab_pin.sym} 2020 -130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l119 lab=gclk_n}
C {lab_pin.sym} 1980 0 0 0 {name=l120 lab=CLK}
C {lab_pin.sym} 2020 30 0 1 {name=l121 lab=x5}
C {lab_pin.sym} 2020 0 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M30 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l123 lab=x5}
C {lab_pin.sym} 1980 100 0 0 {name=l124 lab=en}
C {lab_pin.sym} 2020 130 0 1 {name=l125 lab=x8}
C {lab_pin.sym} 2020 100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M37 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l151 lab=x8}
C {lab_pin.sym} 1980 200 0 0 {name=l152 lab=en}
C {lab_pin.sym} 2020 230 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l154 lab=VSS}
T {With CLK held high asleep only the en side of the NAND is off, so it is two devices (M30, M37): one 0.8 um device leaked 1.0 nA more than with CLK low at fast 85 C. At 1.4 um each the stack matches the drive of one 0.8 um device, and GCLK rises within 0.5 ps of it at slow and fast.} 1960 260 0 0 0.2 0.2 {}
T {GCLK drives 3 flip-flops and a latch gate. M31, off asleep, is 1.2/0.2 in place of 0.6/0.13 for less than half the leakage, and the wider NAND keeps both GCLK edges within 10 ps of that design at slow.} 2210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -200 0 0 {name=M31 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -170 0 1 {name=l127 lab=GCLK}
C {lab_pin.sym} 2230 -200 0 0 {name=l128 lab=gclk_n}
C {lab_pin.sym} 2270 -230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2270 -200 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 0 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l131 lab=GCLK}
C {lab_pin.sym} 2230 0 0 0 {name=l132 lab=gclk_n}
C {lab_pin.sym} 2270 30 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2270 0 0 1 {name=l134 lab=VSS}
T {M6, M14, M25 and M26 are off asleep and each sits on a second device of its own input (M33 to M36): the stack of two 0.15/0.13 NMOS leaks a fraction of one.} -600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l135 lab=x4}
C {lab_pin.sym} 480 100 0 0 {name=l136 lab=a_n}
C {lab_pin.sym} 520 130 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l139 lab=x3}
C {lab_pin.sym} 980 200 0 0 {name=l140 lab=en}
C {lab_pin.sym} 1020 230 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l143 lab=x6}
C {lab_pin.sym} 1730 200 0 0 {name=l144 lab=set}
C {lab_pin.sym} 1770 230 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1770 200 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 270 0 1 {name=l147 lab=x7}
C {lab_pin.sym} 1730 300 0 0 {name=l148 lab=en}
C {lab_pin.sym} 1770 330 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1770 300 0 1 {name=l150 lab=VSS}
