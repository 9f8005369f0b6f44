v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One to two demultiplexer} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -360 0 0 {name=p3 lab=q0}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q1}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {local clock phases} 460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MC1p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {0.8u/1.6u, light on ck500, which feeds four of them} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MC1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 480 160 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MC2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=ckp}
C {lab_pin.sym} 480 320 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {1.5u/3u, fast ckp edges narrow the sampling window} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MC2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 480 480 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 520 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vss}
T {rising edge flop to q0} 960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MAIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=ax}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {wider pmos for equal pass strength} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MAIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l21 lab=d}
C {lab_pin.sym} 980 160 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 1020 130 0 0 {name=l23 lab=ax}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MAFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l25 lab=ay}
C {lab_pin.sym} 980 320 0 0 {name=l26 lab=ax}
C {lab_pin.sym} 1020 290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=vdd}
T {fast regeneration for the phase detector use} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MAFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l29 lab=ay}
C {lab_pin.sym} 980 480 0 0 {name=l30 lab=ax}
C {lab_pin.sym} 1020 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MAKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l33 lab=ax_fb}
C {lab_pin.sym} 980 640 0 0 {name=l34 lab=ay}
C {lab_pin.sym} 1020 610 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l36 lab=vdd}
T {weak keeper, overridden by the input gate} 1060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MAKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l37 lab=ax_fb}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=ay}
C {lab_pin.sym} 1020 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MARn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l41 lab=ax_fb}
C {lab_pin.sym} 980 960 0 0 {name=l42 lab=ckp}
C {lab_pin.sym} 1020 990 0 0 {name=l43 lab=ax}
C {lab_pin.sym} 1020 960 0 0 {name=l44 lab=vss}
T {minimum, the keeper sets the strength} 1060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1120 0 0 {name=MARp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 0 {name=l45 lab=ax_fb}
C {lab_pin.sym} 980 1120 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 1020 1090 0 0 {name=l47 lab=ax}
C {lab_pin.sym} 1020 1120 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=MBIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l49 lab=ay}
C {lab_pin.sym} 980 1280 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 1020 1310 0 0 {name=l51 lab=bx}
C {lab_pin.sym} 1020 1280 0 0 {name=l52 lab=vss}
T {bx also drives the q0 output stage} 1060 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1440 0 0 {name=MBIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l53 lab=ay}
C {lab_pin.sym} 980 1440 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 1020 1410 0 0 {name=l55 lab=bx}
C {lab_pin.sym} 1020 1440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MBFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l57 lab=by}
C {lab_pin.sym} 980 1600 0 0 {name=l58 lab=bx}
C {lab_pin.sym} 1020 1570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l60 lab=vdd}
T {as latch A} 1060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MBFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l61 lab=by}
C {lab_pin.sym} 980 1760 0 0 {name=l62 lab=bx}
C {lab_pin.sym} 1020 1790 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 1760 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1920 0 0 {name=MBKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 0 {name=l65 lab=bx_fb}
C {lab_pin.sym} 980 1920 0 0 {name=l66 lab=by}
C {lab_pin.sym} 1020 1890 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 1920 0 0 {name=l68 lab=vdd}
T {as latch A} 1060 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2080 0 0 {name=MBKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l69 lab=bx_fb}
C {lab_pin.sym} 980 2080 0 0 {name=l70 lab=by}
C {lab_pin.sym} 1020 2110 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 2080 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2240 0 0 {name=MBRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 0 {name=l73 lab=bx_fb}
C {lab_pin.sym} 980 2240 0 0 {name=l74 lab=ckn}
C {lab_pin.sym} 1020 2270 0 0 {name=l75 lab=bx}
C {lab_pin.sym} 1020 2240 0 0 {name=l76 lab=vss}
T {minimum, the keeper sets the strength} 1060 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MBRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l77 lab=bx_fb}
C {lab_pin.sym} 980 2400 0 0 {name=l78 lab=ckp}
C {lab_pin.sym} 1020 2370 0 0 {name=l79 lab=bx}
C {lab_pin.sym} 1020 2400 0 0 {name=l80 lab=vdd}
T {falling edge flop} 1460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MCIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l81 lab=d}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=ckp}
C {lab_pin.sym} 1520 30 0 0 {name=l83 lab=cx}
C {lab_pin.sym} 1520 0 0 0 {name=l84 lab=vss}
T {same as the rising edge master} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=MCIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l85 lab=d}
C {lab_pin.sym} 1480 160 0 0 {name=l86 lab=ckn}
C {lab_pin.sym} 1520 130 0 0 {name=l87 lab=cx}
C {lab_pin.sym} 1520 160 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MCFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l89 lab=cy}
C {lab_pin.sym} 1480 320 0 0 {name=l90 lab=cx}
C {lab_pin.sym} 1520 290 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l92 lab=vdd}
T {as latch A} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MCFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l93 lab=cy}
C {lab_pin.sym} 1480 480 0 0 {name=l94 lab=cx}
C {lab_pin.sym} 1520 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MCKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l97 lab=cx_fb}
C {lab_pin.sym} 1480 640 0 0 {name=l98 lab=cy}
C {lab_pin.sym} 1520 610 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1520 640 0 0 {name=l100 lab=vdd}
T {as latch A} 1560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MCKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l101 lab=cx_fb}
C {lab_pin.sym} 1480 800 0 0 {name=l102 lab=cy}
C {lab_pin.sym} 1520 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MCRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l105 lab=cx_fb}
C {lab_pin.sym} 1480 960 0 0 {name=l106 lab=ckn}
C {lab_pin.sym} 1520 990 0 0 {name=l107 lab=cx}
C {lab_pin.sym} 1520 960 0 0 {name=l108 lab=vss}
T {minimum, the keeper sets the strength} 1560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1120 0 0 {name=MCRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1150 0 0 {name=l109 lab=cx_fb}
C {lab_pin.sym} 1480 1120 0 0 {name=l110 lab=ckp}
C {lab_pin.sym} 1520 1090 0 0 {name=l111 lab=cx}
C {lab_pin.sym} 1520 1120 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=MDIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l113 lab=cy}
C {lab_pin.sym} 1480 1280 0 0 {name=l114 lab=ckn}
C {lab_pin.sym} 1520 1310 0 0 {name=l115 lab=dx}
C {lab_pin.sym} 1520 1280 0 0 {name=l116 lab=vss}
T {as latch A} 1560 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1440 0 0 {name=MDIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l117 lab=cy}
C {lab_pin.sym} 1480 1440 0 0 {name=l118 lab=ckp}
C {lab_pin.sym} 1520 1410 0 0 {name=l119 lab=dx}
C {lab_pin.sym} 1520 1440 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MDFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l121 lab=dy}
C {lab_pin.sym} 1480 1600 0 0 {name=l122 lab=dx}
C {lab_pin.sym} 1520 1570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l124 lab=vdd}
T {as latch A} 1560 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1760 0 0 {name=MDFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l125 lab=dy}
C {lab_pin.sym} 1480 1760 0 0 {name=l126 lab=dx}
C {lab_pin.sym} 1520 1790 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1760 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=MDKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 0 {name=l129 lab=dx_fb}
C {lab_pin.sym} 1480 1920 0 0 {name=l130 lab=dy}
C {lab_pin.sym} 1520 1890 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1520 1920 0 0 {name=l132 lab=vdd}
T {as latch A} 1560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MDKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l133 lab=dx_fb}
C {lab_pin.sym} 1480 2080 0 0 {name=l134 lab=dy}
C {lab_pin.sym} 1520 2110 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1520 2080 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2240 0 0 {name=MDRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l137 lab=dx_fb}
C {lab_pin.sym} 1480 2240 0 0 {name=l138 lab=ckp}
C {lab_pin.sym} 1520 2270 0 0 {name=l139 lab=dx}
C {lab_pin.sym} 1520 2240 0 0 {name=l140 lab=vss}
T {minimum, the keeper sets the strength} 1560 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MDRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l141 lab=dx_fb}
C {lab_pin.sym} 1480 2400 0 0 {name=l142 lab=ckn}
C {lab_pin.sym} 1520 2370 0 0 {name=l143 lab=dx}
C {lab_pin.sym} 1520 2400 0 0 {name=l144 lab=vdd}
T {retiming latch to q1} 1960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MEIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l145 lab=dy}
C {lab_pin.sym} 1980 0 0 0 {name=l146 lab=ckp}
C {lab_pin.sym} 2020 30 0 0 {name=l147 lab=ex}
C {lab_pin.sym} 2020 0 0 0 {name=l148 lab=vss}
T {opens on the rising edge, so q1 changes with q0} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=MEIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l149 lab=dy}
C {lab_pin.sym} 1980 160 0 0 {name=l150 lab=ckn}
C {lab_pin.sym} 2020 130 0 0 {name=l151 lab=ex}
C {lab_pin.sym} 2020 160 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MEFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l153 lab=ey}
C {lab_pin.sym} 1980 320 0 0 {name=l154 lab=ex}
C {lab_pin.sym} 2020 290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l156 lab=vdd}
T {as latch A} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MEFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l157 lab=ey}
C {lab_pin.sym} 1980 480 0 0 {name=l158 lab=ex}
C {lab_pin.sym} 2020 510 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MEKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l161 lab=ex_fb}
C {lab_pin.sym} 1980 640 0 0 {name=l162 lab=ey}
C {lab_pin.sym} 2020 610 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2020 640 0 0 {name=l164 lab=vdd}
T {as latch A} 2060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MEKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l165 lab=ex_fb}
C {lab_pin.sym} 1980 800 0 0 {name=l166 lab=ey}
C {lab_pin.sym} 2020 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MERn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l169 lab=ex_fb}
C {lab_pin.sym} 1980 960 0 0 {name=l170 lab=ckn}
C {lab_pin.sym} 2020 990 0 0 {name=l171 lab=ex}
C {lab_pin.sym} 2020 960 0 0 {name=l172 lab=vss}
T {minimum, the keeper sets the strength} 2060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=MERp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 0 {name=l173 lab=ex_fb}
C {lab_pin.sym} 1980 1120 0 0 {name=l174 lab=ckp}
C {lab_pin.sym} 2020 1090 0 0 {name=l175 lab=ex}
C {lab_pin.sym} 2020 1120 0 0 {name=l176 lab=vdd}
T {outputs} 2460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MO0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l177 lab=q0}
C {lab_pin.sym} 2480 0 0 0 {name=l178 lab=bx}
C {lab_pin.sym} 2520 -30 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l180 lab=vdd}
T {next stage input and about 10 fF of wire} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=MO0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 130 0 0 {name=l181 lab=q0}
C {lab_pin.sym} 2480 160 0 0 {name=l182 lab=bx}
C {lab_pin.sym} 2520 190 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2520 160 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 320 0 0 {name=MO1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 350 0 0 {name=l185 lab=q1}
C {lab_pin.sym} 2480 320 0 0 {name=l186 lab=ey}
C {lab_pin.sym} 2520 290 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2520 320 0 0 {name=l188 lab=vdd}
T {same as q0} 2560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=MO1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 450 0 0 {name=l189 lab=q1}
C {lab_pin.sym} 2480 480 0 0 {name=l190 lab=ey}
C {lab_pin.sym} 2520 510 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2520 480 0 0 {name=l192 lab=vss}
T {wire estimates} 2960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=Cckn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l193 lab=ckn}
C {lab_pin.sym} 3000 30 0 0 {name=l194 lab=vss}
T {about 30 um of wire} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 160 0 0 {name=Cckp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 130 0 0 {name=l195 lab=ckp}
C {lab_pin.sym} 3000 190 0 0 {name=l196 lab=vss}
T {about 30 um of wire} 3060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 320 0 0 {name=Cax model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 290 0 0 {name=l197 lab=ax}
C {lab_pin.sym} 3000 350 0 0 {name=l198 lab=vss}
T {about 5 um of wire} 3060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 480 0 0 {name=Cbx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 450 0 0 {name=l199 lab=bx}
C {lab_pin.sym} 3000 510 0 0 {name=l200 lab=vss}
T {about 5 um of wire} 3060 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 640 0 0 {name=Ccx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 610 0 0 {name=l201 lab=cx}
C {lab_pin.sym} 3000 670 0 0 {name=l202 lab=vss}
T {about 5 um of wire} 3060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 800 0 0 {name=Cdx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l203 lab=dx}
C {lab_pin.sym} 3000 830 0 0 {name=l204 lab=vss}
T {about 5 um of wire} 3060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 960 0 0 {name=Cex model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 930 0 0 {name=l205 lab=ex}
C {lab_pin.sym} 3000 990 0 0 {name=l206 lab=vss}
T {about 5 um of wire} 3060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1120 0 0 {name=Cq0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 1090 0 0 {name=l207 lab=q0}
C {lab_pin.sym} 3000 1150 0 0 {name=l208 lab=vss}
T {about 20 um of wire} 3060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1280 0 0 {name=Cq1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 1250 0 0 {name=l209 lab=q1}
C {lab_pin.sym} 3000 1310 0 0 {name=l210 lab=vss}
T {about 20 um of wire} 3060 1270 0 0 0.2 0.2 {}
