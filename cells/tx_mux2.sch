v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Half-rate 2:1 multiplexer} -600 -520 0 0 0.2 0.2 {}
T {q follows d0 while ck is low and d1 while ck is high. d1 is latched at the rising edge of ck, because both inputs change early in the ck high phase.} -600 -480 0 0 0.2 0.2 {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=d0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=ckb}
C {opin.sym} -600 -300 0 0 {name=p5 lab=q}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=vss}
T {d1 latch} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -200 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -470 -200 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -430 -170 0 0 {name=l3 lab=lat_p}
C {lab_pin.sym} -430 -200 0 0 {name=l4 lab=vdd}
T {1.6u, twice M3 and M4} -410 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -100 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 0 {name=l5 lab=lat_p}
C {lab_pin.sym} -470 -100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -430 -70 0 0 {name=l7 lab=latch_bar}
C {lab_pin.sym} -430 -100 0 0 {name=l8 lab=vdd}
T {1.6u, twice M3 and M4} -410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -30 0 0 {name=l9 lab=latch_bar}
C {lab_pin.sym} -470 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} -430 30 0 0 {name=l11 lab=lat_n}
C {lab_pin.sym} -430 0 0 0 {name=l12 lab=vss}
T {0.8u, overdrives the keeper} -410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 100 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 70 0 0 {name=l13 lab=lat_n}
C {lab_pin.sym} -470 100 0 0 {name=l14 lab=d1}
C {lab_pin.sym} -430 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -430 100 0 0 {name=l16 lab=vss}
T {0.8u, overdrives the keeper} -410 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -110 -100 0 0 {name=l18 lab=latch_bar}
C {lab_pin.sym} -70 -70 0 0 {name=l19 lab=latch}
C {lab_pin.sym} -70 -100 0 0 {name=l20 lab=vdd}
T {1u, twice M6} -50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -30 0 0 {name=l21 lab=latch}
C {lab_pin.sym} -110 0 0 0 {name=l22 lab=latch_bar}
C {lab_pin.sym} -70 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -70 0 0 0 {name=l24 lab=vss}
T {0.5u, two select gates and the keeper} -50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 250 -200 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 290 -170 0 0 {name=l27 lab=keep_p}
C {lab_pin.sym} 290 -200 0 0 {name=l28 lab=vdd}
T {0.5u, weak keeper} 310 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -130 0 0 {name=l29 lab=keep_p}
C {lab_pin.sym} 250 -100 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 290 -70 0 0 {name=l31 lab=latch_bar}
C {lab_pin.sym} 290 -100 0 0 {name=l32 lab=vdd}
T {0.5u, weak keeper} 310 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 290 -30 0 0 {name=l33 lab=latch_bar}
C {lab_pin.sym} 250 0 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 290 30 0 0 {name=l35 lab=keep_n}
C {lab_pin.sym} 290 0 0 0 {name=l36 lab=vss}
T {0.3u, weak keeper} 310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 290 70 0 0 {name=l37 lab=keep_n}
C {lab_pin.sym} 250 100 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 290 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 290 100 0 0 {name=l40 lab=vss}
T {0.3u, weak keeper} 310 80 0 0 0.2 0.2 {}
T {select} 420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 610 -200 0 0 {name=l42 lab=d0}
C {lab_pin.sym} 650 -170 0 0 {name=l43 lab=sel0_p}
C {lab_pin.sym} 650 -200 0 0 {name=l44 lab=vdd}
T {2u, twice the nmos} 670 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 -130 0 0 {name=l45 lab=sel0_p}
C {lab_pin.sym} 610 -100 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 650 -70 0 0 {name=l47 lab=mux_bar}
C {lab_pin.sym} 650 -100 0 0 {name=l48 lab=vdd}
T {2u, twice the nmos} 670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l49 lab=mux_bar}
C {lab_pin.sym} 610 0 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 650 30 0 0 {name=l51 lab=sel0_n}
C {lab_pin.sym} 650 0 0 0 {name=l52 lab=vss}
T {1u, 30 ps into the buffer} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 650 70 0 0 {name=l53 lab=sel0_n}
C {lab_pin.sym} 610 100 0 0 {name=l54 lab=d0}
C {lab_pin.sym} 650 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 650 100 0 0 {name=l56 lab=vss}
T {1u, 30 ps into the buffer} 670 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 970 -200 0 0 {name=l58 lab=latch}
C {lab_pin.sym} 1010 -170 0 0 {name=l59 lab=sel1_p}
C {lab_pin.sym} 1010 -200 0 0 {name=l60 lab=vdd}
T {2u, matches M11} 1030 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -100 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -130 0 0 {name=l61 lab=sel1_p}
C {lab_pin.sym} 970 -100 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1010 -70 0 0 {name=l63 lab=mux_bar}
C {lab_pin.sym} 1010 -100 0 0 {name=l64 lab=vdd}
T {2u, matches M12} 1030 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 0 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -30 0 0 {name=l65 lab=mux_bar}
C {lab_pin.sym} 970 0 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1010 30 0 0 {name=l67 lab=sel1_n}
C {lab_pin.sym} 1010 0 0 0 {name=l68 lab=vss}
T {1u, matches M13} 1030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 70 0 0 {name=l69 lab=sel1_n}
C {lab_pin.sym} 970 100 0 0 {name=l70 lab=latch}
C {lab_pin.sym} 1010 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1010 100 0 0 {name=l72 lab=vss}
T {1u, matches M14} 1030 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1330 -100 0 0 {name=l74 lab=mux_bar}
C {lab_pin.sym} 1370 -70 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1370 -100 0 0 {name=l76 lab=vdd}
T {3u, drives the next mux or pre-driver, about 10 fF} 1390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1330 0 0 0 {name=l78 lab=mux_bar}
C {lab_pin.sym} 1370 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1370 0 0 0 {name=l80 lab=vss}
T {2u, equal rise and fall delay from ck} 1390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 0 {name=l81 lab=mux_bar}
C {lab_pin.sym} 1740 -70 0 0 {name=l82 lab=vss}
T {select node} 1770 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 0 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l83 lab=q}
C {lab_pin.sym} 1740 30 0 0 {name=l84 lab=vss}
T {route to the next stage, about 30 um} 1770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1740 70 0 0 {name=l85 lab=latch}
C {lab_pin.sym} 1740 130 0 0 {name=l86 lab=vss}
T {latch node} 1770 80 0 0 0.2 0.2 {}
