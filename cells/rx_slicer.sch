v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slicer with SR latch and retiming latch} -400 -700 0 0 0.5 0.5 {}
T {StrongARM} 0 -200 0 0 0.4 0.4 {}
T {Dummies M12 and M13 couple each input to the opposite pair drain, which cancels the kick of a decision.} 700 400 0 0 0.2 0.2 {}
T {NAND SR latch} 1300 -200 0 0 0.4 0.4 {}
T {Latch open while ck is low, so a decision that settles in precharge still reaches q} 2200 -200 0 0 0.4 0.4 {}
T {Estimated wire loads} 0 900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 -520 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {precharge, 2u so that no trace of the last decision is left at slow} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.15u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=rn}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
T {latch pmos, wide for regeneration at slow, 0.6 um2 for matching} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.15u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=rn}
C {lab_pin.sym} 420 0 0 0 {name=l19 lab=vdd}
T {as M2} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 620 0 0 0 {name=l23 lab=vdd}
T {as M1} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l24 lab=sn}
C {lab_pin.sym} 1080 -300 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 1120 -270 0 0 {name=l26 lab=rn}
C {lab_pin.sym} 1120 -300 0 0 {name=l27 lab=vdd}
T {1u, shorts sn to rn in precharge against memory} 1140 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=xs}
C {lab_pin.sym} 820 0 0 0 {name=l31 lab=vdd}
T {1u is enough, the pair drains precharge only against memory} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 1020 30 0 0 {name=l34 lab=xr}
C {lab_pin.sym} 1020 0 0 0 {name=l35 lab=vdd}
T {as M5} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M7 l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l36 lab=sn}
C {lab_pin.sym} 180 250 0 0 {name=l37 lab=rn}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=xs}
C {lab_pin.sym} 220 250 0 0 {name=l39 lab=vss}
T {latch nmos, 0.6 um2 for about 2 mV at the input} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M8 l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l40 lab=rn}
C {lab_pin.sym} 380 250 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 420 280 0 0 {name=l42 lab=xr}
C {lab_pin.sym} 420 250 0 0 {name=l43 lab=vss}
T {as M7} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M9 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l44 lab=xs}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 220 530 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 220 500 0 0 {name=l47 lab=vss}
T {input pair, 1.6 um2 for 4.4 mV of pair offset} 240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M10 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l48 lab=xr}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 420 530 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 420 500 0 0 {name=l51 lab=vss}
T {as M9} 440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M11 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l52 lab=tail}
C {lab_pin.sym} 280 750 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 320 780 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=l55 lab=vss}
T {tail, wide so the pair drains fall within 100 ps at slow} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M12 l=0.2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l56 lab=xr}
C {lab_pin.sym} 680 500 0 0 {name=l57 lab=inp}
C {lab_pin.sym} 720 530 0 0 {name=l58 lab=xr}
C {lab_pin.sym} 720 500 0 0 {name=l59 lab=vss}
T {3u: least kick at slow, between 2.5u and 4u} 740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M13 l=0.2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l60 lab=xs}
C {lab_pin.sym} 880 500 0 0 {name=l61 lab=inn}
C {lab_pin.sym} 920 530 0 0 {name=l62 lab=xs}
C {lab_pin.sym} 920 500 0 0 {name=l63 lab=vss}
T {as M12} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l65 lab=sn}
C {lab_pin.sym} 1320 30 0 0 {name=l66 lab=lq}
C {lab_pin.sym} 1320 0 0 0 {name=l67 lab=vdd}
T {pull-up sets the rising resolve edge} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l69 lab=lqb}
C {lab_pin.sym} 1520 30 0 0 {name=l70 lab=lq}
C {lab_pin.sym} 1520 0 0 0 {name=l71 lab=vdd}
T {as M14} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l72 lab=lq}
C {lab_pin.sym} 1280 250 0 0 {name=l73 lab=lqb}
C {lab_pin.sym} 1320 280 0 0 {name=l74 lab=set_stack}
C {lab_pin.sym} 1320 250 0 0 {name=l75 lab=vss}
T {feedback on top, so sn and rn see the same load in either state} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l76 lab=set_stack}
C {lab_pin.sym} 1280 500 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 1320 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l79 lab=vss}
T {as M16} 1340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l81 lab=rn}
C {lab_pin.sym} 1720 30 0 0 {name=l82 lab=lqb}
C {lab_pin.sym} 1720 0 0 0 {name=l83 lab=vdd}
T {as M14} 1740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l85 lab=lq}
C {lab_pin.sym} 1920 30 0 0 {name=l86 lab=lqb}
C {lab_pin.sym} 1920 0 0 0 {name=l87 lab=vdd}
T {as M14} 1940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 0 {name=l88 lab=lqb}
C {lab_pin.sym} 1680 250 0 0 {name=l89 lab=lq}
C {lab_pin.sym} 1720 280 0 0 {name=l90 lab=reset_stack}
C {lab_pin.sym} 1720 250 0 0 {name=l91 lab=vss}
T {as M16} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l92 lab=reset_stack}
C {lab_pin.sym} 1680 500 0 0 {name=l93 lab=rn}
C {lab_pin.sym} 1720 530 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1720 500 0 0 {name=l95 lab=vss}
T {as M16} 1740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l200 lab=lqb}
C {lab_pin.sym} 1280 -400 0 0 {name=l201 lab=sn}
C {lab_pin.sym} 1320 -370 0 0 {name=l202 lab=lqb}
C {lab_pin.sym} 1320 -400 0 0 {name=l203 lab=vdd}
T {a third of M14, cancels the change of M14's gate load with lq} 1340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l204 lab=lq}
C {lab_pin.sym} 1480 -400 0 0 {name=l205 lab=rn}
C {lab_pin.sym} 1520 -370 0 0 {name=l206 lab=lq}
C {lab_pin.sym} 1520 -400 0 0 {name=l207 lab=vdd}
T {as M34} 1540 -470 0 0 0.2 0.2 {}
T {Dummies M34 and M35 load sn and rn with a channel on the opposite latch output, so the load does not depend on the stored bit.} 1300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l96 lab=lqb}
C {lab_pin.sym} 2180 250 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 2220 280 0 0 {name=l98 lab=latch}
C {lab_pin.sym} 2220 250 0 0 {name=l99 lab=vss}
T {1u pass gates, for clock to q under 150 ps at slow} 2240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l100 lab=lqb}
C {lab_pin.sym} 2180 0 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 2220 30 0 0 {name=l102 lab=latch}
C {lab_pin.sym} 2220 0 0 0 {name=l103 lab=vdd}
T {as M22} 2240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l105 lab=latch}
C {lab_pin.sym} 2620 30 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2620 0 0 0 {name=l107 lab=vdd}
T {drives the demultiplexer flop and 30 um of wire} 2640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 0 {name=l108 lab=q}
C {lab_pin.sym} 2580 250 0 0 {name=l109 lab=latch}
C {lab_pin.sym} 2620 280 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2620 250 0 0 {name=l111 lab=vss}
T {half the pmos for equal edges} 2640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l113 lab=q}
C {lab_pin.sym} 3020 30 0 0 {name=l114 lab=latch_fb}
C {lab_pin.sym} 3020 0 0 0 {name=l115 lab=vdd}
T {feedback, weak} 3040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l116 lab=latch_fb}
C {lab_pin.sym} 2980 250 0 0 {name=l117 lab=q}
C {lab_pin.sym} 3020 280 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 3020 250 0 0 {name=l119 lab=vss}
T {as M26} 3040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 250 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 220 0 0 {name=l120 lab=latch_fb}
C {lab_pin.sym} 3380 250 0 0 {name=l121 lab=ck}
C {lab_pin.sym} 3420 280 0 0 {name=l122 lab=latch}
C {lab_pin.sym} 3420 250 0 0 {name=l123 lab=vss}
T {minimum in the feedback} 3440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l124 lab=latch_fb}
C {lab_pin.sym} 3380 0 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} 3420 30 0 0 {name=l126 lab=latch}
C {lab_pin.sym} 3420 0 0 0 {name=l127 lab=vdd}
T {as M28} 3440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l168 lab=sn}
C {lab_pin.sym} 0 1030 0 0 {name=l169 lab=vss}
T {sn wire, about 10 um} 20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l170 lab=rn}
C {lab_pin.sym} 200 1030 0 0 {name=l171 lab=vss}
T {rn wire, about 10 um} 220 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l172 lab=lqb}
C {lab_pin.sym} 400 1030 0 0 {name=l173 lab=vss}
T {lqb wire, about 10 um} 420 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l174 lab=q}
C {lab_pin.sym} 600 1030 0 0 {name=l175 lab=vss}
T {q wire to the demultiplexer, about 30 um} 620 950 0 0 0.2 0.2 {}
