v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver} -400 -480 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ck}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: small pair, so little charge kicks
vref, yet 0.3 V switches it fully} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=amp_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pad}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u as M1; the mirror input is on this
side, so vref_in sees no swinging drain} 360 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=diode}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vref_in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.5u at full gate drive: about 100 uA
of tail} 680 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=bias_on}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/0.3u: long enough that the drain
voltages hardly move the switching point} 1000 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=diode}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=diode}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/0.3u: matches M4} 1320 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=diode}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=amp_n}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: holds amp_n high and ckr low while
the bias is off} 1640 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=bias_on}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=amp_n}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7p l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.8u: centres the duty cycle over the
corners, because amp_n rises slower than it falls} 1960 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=amp_n}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=ckr}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u: fast fall of ckr} 2280 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=ckr}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=amp_n}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: flop clocks follow ckr, so the
gate moves only after ckr has fallen} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=ckr}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=fclk_b}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: light load on ckr} 360 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 0 {name=l37 lab=fclk_b}
C {lab_pin.sym} 300 220 0 0 {name=l38 lab=ckr}
C {lab_pin.sym} 340 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M13p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u: drives eight pass gates} 680 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l42 lab=fclk_b}
C {lab_pin.sym} 660 250 0 0 {name=l43 lab=fclk}
C {lab_pin.sym} 660 220 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: drives eight pass gates} 1000 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 190 0 0 {name=l45 lab=fclk}
C {lab_pin.sym} 940 220 0 0 {name=l46 lab=fclk_b}
C {lab_pin.sym} 980 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 220 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=F1tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: first synchroniser flop, minimum
pass gate} 1320 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 0 {name=l49 lab=F1_master}
C {lab_pin.sym} 1260 220 0 0 {name=l50 lab=fclk}
C {lab_pin.sym} 1300 250 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1300 220 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=F1tmp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: first synchroniser flop, minimum
pass gate} 1640 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 190 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1580 220 0 0 {name=l54 lab=fclk_b}
C {lab_pin.sym} 1620 250 0 0 {name=l55 lab=F1_master}
C {lab_pin.sym} 1620 220 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 220 0 0 {name=F1imp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: small flop inverter} 1960 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1900 220 0 0 {name=l58 lab=F1_master}
C {lab_pin.sym} 1940 250 0 0 {name=l59 lab=F1_master_b}
C {lab_pin.sym} 1940 220 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=F1imn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: small flop inverter} 2280 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 190 0 0 {name=l61 lab=F1_master_b}
C {lab_pin.sym} 2220 220 0 0 {name=l62 lab=F1_master}
C {lab_pin.sym} 2260 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 220 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=F1fmp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=F1_master_b}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=F1_master_fb}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=F1fmn l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 360 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 0 {name=l69 lab=F1_master_fb}
C {lab_pin.sym} 300 440 0 0 {name=l70 lab=F1_master_b}
C {lab_pin.sym} 340 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=F1tfmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 680 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 410 0 0 {name=l73 lab=F1_master}
C {lab_pin.sym} 620 440 0 0 {name=l74 lab=fclk_b}
C {lab_pin.sym} 660 470 0 0 {name=l75 lab=F1_master_fb}
C {lab_pin.sym} 660 440 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=F1tfmp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1000 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 410 0 0 {name=l77 lab=F1_master_fb}
C {lab_pin.sym} 940 440 0 0 {name=l78 lab=fclk}
C {lab_pin.sym} 980 470 0 0 {name=l79 lab=F1_master}
C {lab_pin.sym} 980 440 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=F1tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1320 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 0 {name=l81 lab=F1_slave}
C {lab_pin.sym} 1260 440 0 0 {name=l82 lab=fclk_b}
C {lab_pin.sym} 1300 470 0 0 {name=l83 lab=F1_master_b}
C {lab_pin.sym} 1300 440 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=F1tsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 0 {name=l85 lab=F1_master_b}
C {lab_pin.sym} 1580 440 0 0 {name=l86 lab=fclk}
C {lab_pin.sym} 1620 470 0 0 {name=l87 lab=F1_slave}
C {lab_pin.sym} 1620 440 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=F1isp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: small flop inverter} 1960 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 410 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 440 0 0 {name=l90 lab=F1_slave}
C {lab_pin.sym} 1940 470 0 0 {name=l91 lab=en_sync}
C {lab_pin.sym} 1940 440 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 440 0 0 {name=F1isn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: small flop inverter} 2280 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 410 0 0 {name=l93 lab=en_sync}
C {lab_pin.sym} 2220 440 0 0 {name=l94 lab=F1_slave}
C {lab_pin.sym} 2260 470 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 440 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=F1fsp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=en_sync}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=F1_slave_fb}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=F1fsn l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 0 {name=l101 lab=F1_slave_fb}
C {lab_pin.sym} 300 660 0 0 {name=l102 lab=en_sync}
C {lab_pin.sym} 340 690 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=F1tfsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 680 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 630 0 0 {name=l105 lab=F1_slave}
C {lab_pin.sym} 620 660 0 0 {name=l106 lab=fclk}
C {lab_pin.sym} 660 690 0 0 {name=l107 lab=F1_slave_fb}
C {lab_pin.sym} 660 660 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=F1tfsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1000 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 630 0 0 {name=l109 lab=F1_slave_fb}
C {lab_pin.sym} 940 660 0 0 {name=l110 lab=fclk_b}
C {lab_pin.sym} 980 690 0 0 {name=l111 lab=F1_slave}
C {lab_pin.sym} 980 660 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=F2tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: second flop, a whole cycle after
the first} 1320 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 0 {name=l113 lab=F2_master}
C {lab_pin.sym} 1260 660 0 0 {name=l114 lab=fclk}
C {lab_pin.sym} 1300 690 0 0 {name=l115 lab=en_sync}
C {lab_pin.sym} 1300 660 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=F2tmp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: second flop, a whole cycle after
the first} 1640 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 0 {name=l117 lab=en_sync}
C {lab_pin.sym} 1580 660 0 0 {name=l118 lab=fclk_b}
C {lab_pin.sym} 1620 690 0 0 {name=l119 lab=F2_master}
C {lab_pin.sym} 1620 660 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 660 0 0 {name=F2imp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: small flop inverter} 1960 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 630 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1900 660 0 0 {name=l122 lab=F2_master}
C {lab_pin.sym} 1940 690 0 0 {name=l123 lab=F2_master_b}
C {lab_pin.sym} 1940 660 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 660 0 0 {name=F2imn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: small flop inverter} 2280 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 630 0 0 {name=l125 lab=F2_master_b}
C {lab_pin.sym} 2220 660 0 0 {name=l126 lab=F2_master}
C {lab_pin.sym} 2260 690 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 660 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=F2fmp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 40 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=F2_master_b}
C {lab_pin.sym} 20 910 0 0 {name=l131 lab=F2_master_fb}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=F2fmn l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 360 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 0 {name=l133 lab=F2_master_fb}
C {lab_pin.sym} 300 880 0 0 {name=l134 lab=F2_master_b}
C {lab_pin.sym} 340 910 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 880 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=F2tfmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 680 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 850 0 0 {name=l137 lab=F2_master}
C {lab_pin.sym} 620 880 0 0 {name=l138 lab=fclk_b}
C {lab_pin.sym} 660 910 0 0 {name=l139 lab=F2_master_fb}
C {lab_pin.sym} 660 880 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 880 0 0 {name=F2tfmp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1000 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 850 0 0 {name=l141 lab=F2_master_fb}
C {lab_pin.sym} 940 880 0 0 {name=l142 lab=fclk}
C {lab_pin.sym} 980 910 0 0 {name=l143 lab=F2_master}
C {lab_pin.sym} 980 880 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=F2tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1320 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 850 0 0 {name=l145 lab=F2_slave}
C {lab_pin.sym} 1260 880 0 0 {name=l146 lab=fclk_b}
C {lab_pin.sym} 1300 910 0 0 {name=l147 lab=F2_master_b}
C {lab_pin.sym} 1300 880 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=F2tsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1640 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 850 0 0 {name=l149 lab=F2_master_b}
C {lab_pin.sym} 1580 880 0 0 {name=l150 lab=fclk}
C {lab_pin.sym} 1620 910 0 0 {name=l151 lab=F2_slave}
C {lab_pin.sym} 1620 880 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 880 0 0 {name=F2isp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: small flop inverter} 1960 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 850 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1900 880 0 0 {name=l154 lab=F2_slave}
C {lab_pin.sym} 1940 910 0 0 {name=l155 lab=gate}
C {lab_pin.sym} 1940 880 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 880 0 0 {name=F2isn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: small flop inverter} 2280 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 850 0 0 {name=l157 lab=gate}
C {lab_pin.sym} 2220 880 0 0 {name=l158 lab=F2_slave}
C {lab_pin.sym} 2260 910 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 880 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=F2fsp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=gate}
C {lab_pin.sym} 20 1130 0 0 {name=l163 lab=F2_slave_fb}
C {lab_pin.sym} 20 1100 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=F2fsn l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.2u: weak keeper} 360 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1070 0 0 {name=l165 lab=F2_slave_fb}
C {lab_pin.sym} 300 1100 0 0 {name=l166 lab=gate}
C {lab_pin.sym} 340 1130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=F2tfsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 680 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1070 0 0 {name=l169 lab=F2_slave}
C {lab_pin.sym} 620 1100 0 0 {name=l170 lab=fclk}
C {lab_pin.sym} 660 1130 0 0 {name=l171 lab=F2_slave_fb}
C {lab_pin.sym} 660 1100 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=F2tfsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: minimum pass gate, light clock
load} 1000 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1070 0 0 {name=l173 lab=F2_slave_fb}
C {lab_pin.sym} 940 1100 0 0 {name=l174 lab=fclk_b}
C {lab_pin.sym} 980 1130 0 0 {name=l175 lab=F2_slave}
C {lab_pin.sym} 980 1100 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1100 0 0 {name=M15p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: drives the output inverter in about
20 ps} 1320 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1070 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l178 lab=ckr}
C {lab_pin.sym} 1300 1130 0 0 {name=l179 lab=clock_n}
C {lab_pin.sym} 1300 1100 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=M16p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: drives the output inverter in about
20 ps} 1640 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=l182 lab=gate}
C {lab_pin.sym} 1620 1130 0 0 {name=l183 lab=clock_n}
C {lab_pin.sym} 1620 1100 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=M15n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: ckr on top, next to the output} 1960 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1070 0 0 {name=l185 lab=clock_n}
C {lab_pin.sym} 1900 1100 0 0 {name=l186 lab=ckr}
C {lab_pin.sym} 1940 1130 0 0 {name=l187 lab=stack}
C {lab_pin.sym} 1940 1100 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=M16n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: drives the output inverter in about
20 ps} 2280 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 1070 0 0 {name=l189 lab=stack}
C {lab_pin.sym} 2220 1100 0 0 {name=l190 lab=gate}
C {lab_pin.sym} 2260 1130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1100 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M17p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u: drives a delay stage input (2u/4u)
and 10 fF of wire} 40 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=clock_n}
C {lab_pin.sym} 20 1350 0 0 {name=l195 lab=ck}
C {lab_pin.sym} 20 1320 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=M17n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: half the pmos for equal edges} 360 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1290 0 0 {name=l197 lab=ck}
C {lab_pin.sym} 300 1320 0 0 {name=l198 lab=clock_n}
C {lab_pin.sym} 340 1350 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1320 0 0 {name=M19p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: static path, sized for area} 680 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1290 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 620 1320 0 0 {name=l202 lab=en}
C {lab_pin.sym} 660 1350 0 0 {name=l203 lab=bias_stack}
C {lab_pin.sym} 660 1320 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=M20p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: static path, sized for area} 1000 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1290 0 0 {name=l205 lab=bias_stack}
C {lab_pin.sym} 940 1320 0 0 {name=l206 lab=gate}
C {lab_pin.sym} 980 1350 0 0 {name=l207 lab=bias_off}
C {lab_pin.sym} 980 1320 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1320 0 0 {name=M19n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.5u: static path, sized for area} 1320 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1290 0 0 {name=l209 lab=bias_off}
C {lab_pin.sym} 1260 1320 0 0 {name=l210 lab=en}
C {lab_pin.sym} 1300 1350 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1300 1320 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=M20n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.5u: static path, sized for area} 1640 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1290 0 0 {name=l213 lab=bias_off}
C {lab_pin.sym} 1580 1320 0 0 {name=l214 lab=gate}
C {lab_pin.sym} 1620 1350 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1320 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1320 0 0 {name=M21p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: drives the tail gate only} 1960 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1290 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1900 1320 0 0 {name=l218 lab=bias_off}
C {lab_pin.sym} 1940 1350 0 0 {name=l219 lab=bias_on}
C {lab_pin.sym} 1940 1320 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1320 0 0 {name=M21n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: drives the tail gate only} 2280 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 1290 0 0 {name=l221 lab=bias_on}
C {lab_pin.sym} 2220 1320 0 0 {name=l222 lab=bias_off}
C {lab_pin.sym} 2260 1350 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2260 1320 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {amplifier output wire, about 10 um} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1510 0 0 {name=l225 lab=amp_n}
C {lab_pin.sym} 0 1570 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1540 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {received clock to the gate and flop
clocks, about 30 um} 360 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 0 {name=l227 lab=ckr}
C {lab_pin.sym} 320 1570 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1540 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {output wire inside the cell} 680 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1510 0 0 {name=l229 lab=ck}
C {lab_pin.sym} 640 1570 0 0 {name=l230 lab=vss}
T {Reference input filter} -400 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=R1 w=1u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
T {12 kohm: under 1 ns with C4 and C5, so the kick of M2 stays off
the shared vref} 40 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1830 0 0 {name=l231 lab=vref}
C {lab_pin.sym} 0 1890 0 0 {name=l232 lab=vref_in}
C {sg13g2_pr/cap_cmim.sym} 320 1860 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {24 fF: more would slow the settling of vref,
because this charge comes through the whole filter} 360 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1830 0 0 {name=l233 lab=vref_in}
C {lab_pin.sym} 320 1890 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 640 1860 0 0 {name=C5 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {the vss half of C4} 680 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1830 0 0 {name=l235 lab=vref_in}
C {lab_pin.sym} 640 1890 0 0 {name=l236 lab=vss}
