v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line stage} -400 -340 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -180 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=t[15]}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=t[14]}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=t[13]}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=t[12]}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=t[11]}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=t[10]}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=t[9]}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=t[8]}
C {ipin.sym} -400 0 0 0 {name=p11 lab=t[7]}
C {ipin.sym} -400 20 0 0 {name=p12 lab=t[6]}
C {ipin.sym} -400 40 0 0 {name=p13 lab=t[5]}
C {ipin.sym} -400 60 0 0 {name=p14 lab=t[4]}
C {ipin.sym} -400 80 0 0 {name=p15 lab=t[3]}
C {ipin.sym} -400 100 0 0 {name=p16 lab=t[2]}
C {ipin.sym} -400 120 0 0 {name=p17 lab=t[1]}
C {ipin.sym} -400 140 0 0 {name=p18 lab=t[0]}
C {iopin.sym} -400 180 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p20 lab=vss}
T {The stage is two inverters of eight units each, so no node swings too slowly for a 1 GHz clock at the slow corner.} -200 -300 0 0 0.3 0.3 {}
T {first inverter, even units} -200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MP1 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.8u: rise and fall delays of the line stay within a few ps at every code at slow} -160 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} -180 -60 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5u: about 5 ps a unit at fast, 12 ps at slow} -160 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} -180 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -60 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
T {about 15 um of wire past the units} -40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -60 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -60 0 0 {name=C0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -90 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 100 -30 0 0 {name=l12 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 60 60 0 0 {name=l14 lab=t[0]}
C {lab_pin.sym} 100 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 100 60 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 -60 0 0 {name=C2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 220 -30 0 0 {name=l18 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 180 60 0 0 {name=l20 lab=t[2]}
C {lab_pin.sym} 220 90 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 -60 0 0 {name=C4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -90 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 340 -30 0 0 {name=l24 lab=b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l25 lab=b4}
C {lab_pin.sym} 300 60 0 0 {name=l26 lab=t[4]}
C {lab_pin.sym} 340 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 60 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -60 0 0 {name=C6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -90 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 460 -30 0 0 {name=l30 lab=b6}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l31 lab=b6}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=t[6]}
C {lab_pin.sym} 460 90 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 -60 0 0 {name=C8 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 580 -30 0 0 {name=l36 lab=b8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l37 lab=b8}
C {lab_pin.sym} 540 60 0 0 {name=l38 lab=t[8]}
C {lab_pin.sym} 580 90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=C10 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 700 -30 0 0 {name=l42 lab=b10}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=MS10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l43 lab=b10}
C {lab_pin.sym} 660 60 0 0 {name=l44 lab=t[10]}
C {lab_pin.sym} 700 90 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 700 60 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -60 0 0 {name=C12 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 820 -30 0 0 {name=l48 lab=b12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MS12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l49 lab=b12}
C {lab_pin.sym} 780 60 0 0 {name=l50 lab=t[12]}
C {lab_pin.sym} 820 90 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 -60 0 0 {name=C14 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -90 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 940 -30 0 0 {name=l54 lab=b14}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=MS14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 30 0 0 {name=l55 lab=b14}
C {lab_pin.sym} 900 60 0 0 {name=l56 lab=t[14]}
C {lab_pin.sym} 940 90 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 940 60 0 0 {name=l58 lab=vss}
T {1.8 um square cmim, 5.1 fF: one code step} 100 -160 0 0 0.2 0.2 {}
T {0.3u: unit RC well inside the edge at slow, small junction when off} 100 120 0 0 0.2 0.2 {}
T {second inverter, odd units} 1100 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MP2 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the first} 1140 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -90 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l60 lab=mid}
C {lab_pin.sym} 1120 -30 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1120 -60 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the first} 1140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 30 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1080 60 0 0 {name=l64 lab=mid}
C {lab_pin.sym} 1120 90 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1120 60 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
T {about 15 um of wire} 1260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -30 0 0 {name=l67 lab=out}
C {lab_pin.sym} 1240 30 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -60 0 0 {name=C1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1400 -30 0 0 {name=l70 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l71 lab=b1}
C {lab_pin.sym} 1360 60 0 0 {name=l72 lab=t[1]}
C {lab_pin.sym} 1400 90 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1400 60 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 -60 0 0 {name=C3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1520 -30 0 0 {name=l76 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l77 lab=b3}
C {lab_pin.sym} 1480 60 0 0 {name=l78 lab=t[3]}
C {lab_pin.sym} 1520 90 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 60 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 -60 0 0 {name=C5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -90 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1640 -30 0 0 {name=l82 lab=b5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 60 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 30 0 0 {name=l83 lab=b5}
C {lab_pin.sym} 1600 60 0 0 {name=l84 lab=t[5]}
C {lab_pin.sym} 1640 90 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1640 60 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -60 0 0 {name=C7 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -90 0 0 {name=l87 lab=out}
C {lab_pin.sym} 1760 -30 0 0 {name=l88 lab=b7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 60 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 30 0 0 {name=l89 lab=b7}
C {lab_pin.sym} 1720 60 0 0 {name=l90 lab=t[7]}
C {lab_pin.sym} 1760 90 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1760 60 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 -60 0 0 {name=C9 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -90 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1880 -30 0 0 {name=l94 lab=b9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 60 0 0 {name=MS9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 30 0 0 {name=l95 lab=b9}
C {lab_pin.sym} 1840 60 0 0 {name=l96 lab=t[9]}
C {lab_pin.sym} 1880 90 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1880 60 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -60 0 0 {name=C11 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -90 0 0 {name=l99 lab=out}
C {lab_pin.sym} 2000 -30 0 0 {name=l100 lab=b11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 60 0 0 {name=MS11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=l101 lab=b11}
C {lab_pin.sym} 1960 60 0 0 {name=l102 lab=t[11]}
C {lab_pin.sym} 2000 90 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2000 60 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2120 -60 0 0 {name=C13 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 0 {name=l105 lab=out}
C {lab_pin.sym} 2120 -30 0 0 {name=l106 lab=b13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MS13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l107 lab=b13}
C {lab_pin.sym} 2080 60 0 0 {name=l108 lab=t[13]}
C {lab_pin.sym} 2120 90 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2120 60 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 -60 0 0 {name=C15 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -90 0 0 {name=l111 lab=out}
C {lab_pin.sym} 2240 -30 0 0 {name=l112 lab=b15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 60 0 0 {name=MS15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l113 lab=b15}
C {lab_pin.sym} 2200 60 0 0 {name=l114 lab=t[15]}
C {lab_pin.sym} 2240 90 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2240 60 0 0 {name=l116 lab=vss}
T {same units as the first inverter} 1400 -160 0 0 0.2 0.2 {}
