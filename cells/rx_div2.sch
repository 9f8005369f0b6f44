v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static divide by two} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=rstb}
C {opin.sym} -400 -360 0 0 {name=p3 lab=q}
C {opin.sym} -400 -340 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {local clock phases} 460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MC1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {1.5u/3u, fast edges, the divider delay sets where the demultiplexers sample} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MC1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 480 160 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MC2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=ckp}
C {lab_pin.sym} 480 320 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {drives the pass gates, ckp edges set the ck to q delay} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MC2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 480 480 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 520 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vss}
T {master, open while ck is low} 960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MMIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=toggle}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=mx}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {small, mx has only the NAND to charge} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MMIp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l21 lab=toggle}
C {lab_pin.sym} 980 160 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 1020 130 0 0 {name=l23 lab=mx}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MMNpa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l25 lab=my}
C {lab_pin.sym} 980 320 0 0 {name=l26 lab=mx}
C {lab_pin.sym} 1020 290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=vdd}
T {1.5u for a fast master, rstb low forces my high} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MMNpb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l29 lab=my}
C {lab_pin.sym} 980 480 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1020 450 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MMNna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l33 lab=my}
C {lab_pin.sym} 980 640 0 0 {name=l34 lab=mx}
C {lab_pin.sym} 1020 670 0 0 {name=l35 lab=mn_mid}
C {lab_pin.sym} 1020 640 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MMNnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l37 lab=mn_mid}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 1020 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=MMKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 0 {name=l41 lab=mx_fb}
C {lab_pin.sym} 980 960 0 0 {name=l42 lab=my}
C {lab_pin.sym} 1020 930 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l44 lab=vdd}
T {weak keeper, overridden by the input gate} 1060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=MMKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l45 lab=mx_fb}
C {lab_pin.sym} 980 1120 0 0 {name=l46 lab=my}
C {lab_pin.sym} 1020 1150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=MMRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l49 lab=mx_fb}
C {lab_pin.sym} 980 1280 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 1020 1310 0 0 {name=l51 lab=mx}
C {lab_pin.sym} 1020 1280 0 0 {name=l52 lab=vss}
T {minimum, the keeper sets the strength} 1060 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1440 0 0 {name=MMRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l53 lab=mx_fb}
C {lab_pin.sym} 980 1440 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 1020 1410 0 0 {name=l55 lab=mx}
C {lab_pin.sym} 1020 1440 0 0 {name=l56 lab=vdd}
T {slave, open while ck is high} 1460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSIn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=my}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=ckp}
C {lab_pin.sym} 1520 30 0 0 {name=l59 lab=sx}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=vss}
T {2u/3.2u, drives sx and the 10 um q stage} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=MSIp l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l61 lab=my}
C {lab_pin.sym} 1480 160 0 0 {name=l62 lab=ckn}
C {lab_pin.sym} 1520 130 0 0 {name=l63 lab=sx}
C {lab_pin.sym} 1520 160 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MSFp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l65 lab=state}
C {lab_pin.sym} 1480 320 0 0 {name=l66 lab=sx}
C {lab_pin.sym} 1520 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l68 lab=vdd}
T {drives the feedback gate and the qb output stage} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MSFn l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l69 lab=state}
C {lab_pin.sym} 1480 480 0 0 {name=l70 lab=sx}
C {lab_pin.sym} 1520 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MSNpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l73 lab=toggle}
C {lab_pin.sym} 1480 640 0 0 {name=l74 lab=state}
C {lab_pin.sym} 1520 610 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 640 0 0 {name=l76 lab=vdd}
T {keeper and next state, rstb low forces sx high so q is 0} 1560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MSNpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l77 lab=toggle}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 1520 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MSNna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l81 lab=toggle}
C {lab_pin.sym} 1480 960 0 0 {name=l82 lab=state}
C {lab_pin.sym} 1520 990 0 0 {name=l83 lab=sn_mid}
C {lab_pin.sym} 1520 960 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=MSNnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 0 {name=l85 lab=sn_mid}
C {lab_pin.sym} 1480 1120 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 1520 1150 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 1120 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=MSRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l89 lab=toggle}
C {lab_pin.sym} 1480 1280 0 0 {name=l90 lab=ckn}
C {lab_pin.sym} 1520 1310 0 0 {name=l91 lab=sx}
C {lab_pin.sym} 1520 1280 0 0 {name=l92 lab=vss}
T {minimum, slow enough for SI to override} 1560 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1440 0 0 {name=MSRp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l93 lab=toggle}
C {lab_pin.sym} 1480 1440 0 0 {name=l94 lab=ckp}
C {lab_pin.sym} 1520 1410 0 0 {name=l95 lab=sx}
C {lab_pin.sym} 1520 1440 0 0 {name=l96 lab=vdd}
T {outputs} 1960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MOQp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l98 lab=sx}
C {lab_pin.sym} 2020 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l100 lab=vdd}
T {40 fF of clocks and wire, straight from sx for a short delay, wide nmos evens the edges} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MOQn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1980 160 0 0 {name=l102 lab=sx}
C {lab_pin.sym} 2020 190 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MOBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 1980 320 0 0 {name=l106 lab=state}
C {lab_pin.sym} 2020 290 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l108 lab=vdd}
T {clocks the next divider} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MOBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1980 480 0 0 {name=l110 lab=state}
C {lab_pin.sym} 2020 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l112 lab=vss}
T {wire estimates} 2460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=Cckn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l113 lab=ckn}
C {lab_pin.sym} 2500 30 0 0 {name=l114 lab=vss}
T {about 20 um of wire} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 160 0 0 {name=Cckp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 130 0 0 {name=l115 lab=ckp}
C {lab_pin.sym} 2500 190 0 0 {name=l116 lab=vss}
T {about 20 um of wire} 2560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 320 0 0 {name=Cmx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2500 290 0 0 {name=l117 lab=mx}
C {lab_pin.sym} 2500 350 0 0 {name=l118 lab=vss}
T {about 5 um of wire} 2560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 480 0 0 {name=Cmy model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2500 450 0 0 {name=l119 lab=my}
C {lab_pin.sym} 2500 510 0 0 {name=l120 lab=vss}
T {about 5 um of wire} 2560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 640 0 0 {name=Csx model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2500 610 0 0 {name=l121 lab=sx}
C {lab_pin.sym} 2500 670 0 0 {name=l122 lab=vss}
T {about 5 um of wire} 2560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 800 0 0 {name=Cstate model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 770 0 0 {name=l123 lab=state}
C {lab_pin.sym} 2500 830 0 0 {name=l124 lab=vss}
T {about 10 um of wire} 2560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 960 0 0 {name=Ctoggle model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 930 0 0 {name=l125 lab=toggle}
C {lab_pin.sym} 2500 990 0 0 {name=l126 lab=vss}
T {about 10 um of wire} 2560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1120 0 0 {name=Cq model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 1090 0 0 {name=l127 lab=q}
C {lab_pin.sym} 2500 1150 0 0 {name=l128 lab=vss}
T {about 30 um of wire} 2560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1280 0 0 {name=Cqb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 1250 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 2500 1310 0 0 {name=l130 lab=vss}
T {about 30 um of wire} 2560 1270 0 0 0.2 0.2 {}
