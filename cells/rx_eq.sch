v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -800 -580 0 0 {name=p2 lab=vref}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=t[14]}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=t[13]}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=t[12]}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=t[11]}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=t[10]}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=t[9]}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=t[8]}
C {ipin.sym} -800 -420 0 0 {name=p10 lab=t[7]}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=t[6]}
C {ipin.sym} -800 -380 0 0 {name=p12 lab=t[5]}
C {ipin.sym} -800 -360 0 0 {name=p13 lab=t[4]}
C {ipin.sym} -800 -340 0 0 {name=p14 lab=t[3]}
C {ipin.sym} -800 -320 0 0 {name=p15 lab=t[2]}
C {ipin.sym} -800 -300 0 0 {name=p16 lab=t[1]}
C {ipin.sym} -800 -280 0 0 {name=p17 lab=t[0]}
C {ipin.sym} -800 -260 0 0 {name=p18 lab=en}
C {ipin.sym} -800 -240 0 0 {name=p19 lab=iref}
C {opin.sym} -800 -220 0 0 {name=p20 lab=outp}
C {opin.sym} -800 -200 0 0 {name=p21 lab=outn}
C {iopin.sym} -800 -180 0 0 {name=p22 lab=vdd}
C {iopin.sym} -800 -160 0 0 {name=p23 lab=vddt}
C {iopin.sym} -800 -140 0 0 {name=p24 lab=vss}
T {Split-path equaliser and DAC} -800 -700 0 0 0.2 0.2 {}
T {Loads and output wire} -40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=R1 w=1u l=7.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -430 0 0 {name=l2 lab=outp}
T {7.55u, about 2 kohm: 0.35 mA of tail puts the outputs near 0.85 V} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -460 0 0 {name=R2 w=1u l=7.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -490 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -430 0 0 {name=l4 lab=outn}
T {matches R1} 340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -460 0 0 {name=R3 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -490 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 600 -430 0 0 {name=l6 lab=outn}
T {shunt: brings the differential load to about 0.75 kohm for bandwidth, common mode unchanged} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -460 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -490 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 900 -430 0 0 {name=l8 lab=vss}
T {combiner wire inside the cell} 940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -460 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -490 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 1100 -430 0 0 {name=l10 lab=vss}
T {matches C1} 1140 -480 0 0 0.2 0.2 {}
T {Direct pair} -40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=outn}
C {lab_pin.sym} -20 -260 0 0 {name=l12 lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=tail_direct}
C {lab_pin.sym} 20 -260 0 0 {name=l14 lab=vss}
T {6u: keeps the tail above 0.23 V at slow with the full 0.34 mA} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 280 -260 0 0 {name=l16 lab=vref}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=tail_direct}
C {lab_pin.sym} 320 -260 0 0 {name=l18 lab=vss}
T {matches M1} 360 -280 0 0 0.2 0.2 {}
T {High-pass pair} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 580 -260 0 0 {name=l20 lab=hp}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=tail_peak}
C {lab_pin.sym} 620 -260 0 0 {name=l22 lab=vss}
T {same as the direct pair, so both paths scale alike} 660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 880 -260 0 0 {name=l24 lab=hp_ref}
C {lab_pin.sym} 920 -230 0 0 {name=l25 lab=tail_peak}
C {lab_pin.sym} 920 -260 0 0 {name=l26 lab=vss}
T {matches M3} 960 -280 0 0 0.2 0.2 {}
T {High-pass and its matched reference network} -40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -110 0 0 {name=l27 lab=hp}
C {lab_pin.sym} 0 -50 0 0 {name=l28 lab=in}
T {about 0.2 pF, bottom plate on the pad side, which is driven from 25 ohm} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -80 0 0 {name=R4 w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -110 0 0 {name=l29 lab=hp}
C {lab_pin.sym} 200 -50 0 0 {name=l30 lab=hp_bias}
T {about 1 kohm: corner near 780 MHz with C3 and the gate load} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -80 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -110 0 0 {name=l31 lab=hp_ref}
C {lab_pin.sym} 500 -50 0 0 {name=l32 lab=vref}
T {matches C3} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -80 0 0 {name=R5 w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -110 0 0 {name=l33 lab=hp_ref}
C {lab_pin.sym} 700 -50 0 0 {name=l34 lab=hp_bias}
T {matches R4} 740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -80 0 0 {name=R6 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -110 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 1300 -50 0 0 {name=l36 lab=hp_bias}
T {about 10 kohm: with C9 and C10 settles hp_bias in 10 ns, as fast as vref, while the capacitors keep the high-pass current out of vref} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -80 0 0 {name=C9 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -110 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1500 -50 0 0 {name=l38 lab=hp_bias}
T {0.5 pF: takes the high-pass signal current, which must stay out of the reference} 1540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -80 0 0 {name=C10 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 0 {name=l39 lab=hp_bias}
C {lab_pin.sym} 1700 -50 0 0 {name=l40 lab=vddt}
T {matches C9 but returns to vddt, so hp_bias moves half a volt per volt of vddt, as the pad and vref do} 1740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -80 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -110 0 0 {name=l41 lab=hp}
C {lab_pin.sym} 900 -50 0 0 {name=l42 lab=vss}
T {high-pass node wire} 940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -80 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 0 {name=l43 lab=hp_ref}
C {lab_pin.sym} 1100 -50 0 0 {name=l44 lab=vss}
T {matches C5} 1140 -100 0 0 0.2 0.2 {}
T {Reference mirror and idle} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l45 lab=iref}
C {lab_pin.sym} -20 120 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 150 0 0 {name=l47 lab=bias_in}
C {lab_pin.sym} 20 120 0 0 {name=l48 lab=vss}
T {16u: opens the reference in idle, wide to leave its source headroom at slow} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M6 l=1u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l49 lab=bias_in}
C {lab_pin.sym} 280 120 0 0 {name=l50 lab=bias_in}
C {lab_pin.sym} 320 150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l52 lab=vss}
T {5 fingers: 50 uA of reference gives 20 uA for every 2} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l53 lab=bias_in}
C {lab_pin.sym} 580 120 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 620 150 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l56 lab=vss}
T {minimum: only discharges the mirror gates in idle} 660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l58 lab=en}
C {lab_pin.sym} 920 150 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 920 120 0 0 {name=l60 lab=vdd}
T {minimum inverter for en} 960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l61 lab=en_b}
C {lab_pin.sym} 880 260 0 0 {name=l62 lab=en}
C {lab_pin.sym} 920 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M10 l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l65 lab=tail_direct}
C {lab_pin.sym} -20 260 0 0 {name=l66 lab=bias_in}
C {lab_pin.sym} 20 290 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l68 lab=vss}
T {4 units always in the direct path: hold DC gain, and code-15 peaking near 8.4 dB at slow} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l69 lab=tail_direct}
C {lab_pin.sym} 300 290 0 0 {name=l70 lab=vss}
T {tail wire along the DAC row} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l71 lab=tail_peak}
C {lab_pin.sym} 500 290 0 0 {name=l72 lab=vss}
T {matches C7} 540 240 0 0 0.2 0.2 {}
T {Thermometer DAC, one unit a bit} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M11 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=unit_0}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=bias_in}
C {lab_pin.sym} 20 510 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=vss}
T {20 uA: 1u long for matching and output resistance, 0.2 V of headroom} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l77 lab=tail_peak}
C {lab_pin.sym} -20 620 0 0 {name=l78 lab=t[0]}
C {lab_pin.sym} 20 650 0 0 {name=l79 lab=unit_0}
C {lab_pin.sym} 20 620 0 0 {name=l80 lab=vss}
T {1u: under 30 mV at a unit current, little tail capacitance} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l81 lab=tail_direct}
C {lab_pin.sym} 180 620 0 0 {name=l82 lab=t_b0}
C {lab_pin.sym} 220 650 0 0 {name=l83 lab=unit_0}
C {lab_pin.sym} 220 620 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l86 lab=t[0]}
C {lab_pin.sym} 20 790 0 0 {name=l87 lab=t_b0}
C {lab_pin.sym} 20 760 0 0 {name=l88 lab=vdd}
T {minimum inverter: the code is static} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=t_b0}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=t[0]}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=M16 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l93 lab=unit_1}
C {lab_pin.sym} 400 480 0 0 {name=l94 lab=bias_in}
C {lab_pin.sym} 440 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 620 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l97 lab=tail_peak}
C {lab_pin.sym} 400 620 0 0 {name=l98 lab=t[1]}
C {lab_pin.sym} 440 650 0 0 {name=l99 lab=unit_1}
C {lab_pin.sym} 440 620 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 620 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l101 lab=tail_direct}
C {lab_pin.sym} 600 620 0 0 {name=l102 lab=t_b1}
C {lab_pin.sym} 640 650 0 0 {name=l103 lab=unit_1}
C {lab_pin.sym} 640 620 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 760 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 730 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 400 760 0 0 {name=l106 lab=t[1]}
C {lab_pin.sym} 440 790 0 0 {name=l107 lab=t_b1}
C {lab_pin.sym} 440 760 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l109 lab=t_b1}
C {lab_pin.sym} 400 900 0 0 {name=l110 lab=t[1]}
C {lab_pin.sym} 440 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=M21 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l113 lab=unit_2}
C {lab_pin.sym} 820 480 0 0 {name=l114 lab=bias_in}
C {lab_pin.sym} 860 510 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 620 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l117 lab=tail_peak}
C {lab_pin.sym} 820 620 0 0 {name=l118 lab=t[2]}
C {lab_pin.sym} 860 650 0 0 {name=l119 lab=unit_2}
C {lab_pin.sym} 860 620 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 620 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 0 {name=l121 lab=tail_direct}
C {lab_pin.sym} 1020 620 0 0 {name=l122 lab=t_b2}
C {lab_pin.sym} 1060 650 0 0 {name=l123 lab=unit_2}
C {lab_pin.sym} 1060 620 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 760 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 730 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 820 760 0 0 {name=l126 lab=t[2]}
C {lab_pin.sym} 860 790 0 0 {name=l127 lab=t_b2}
C {lab_pin.sym} 860 760 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l129 lab=t_b2}
C {lab_pin.sym} 820 900 0 0 {name=l130 lab=t[2]}
C {lab_pin.sym} 860 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 900 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=M26 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l133 lab=unit_3}
C {lab_pin.sym} 1240 480 0 0 {name=l134 lab=bias_in}
C {lab_pin.sym} 1280 510 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1280 480 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 620 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l137 lab=tail_peak}
C {lab_pin.sym} 1240 620 0 0 {name=l138 lab=t[3]}
C {lab_pin.sym} 1280 650 0 0 {name=l139 lab=unit_3}
C {lab_pin.sym} 1280 620 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 620 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 590 0 0 {name=l141 lab=tail_direct}
C {lab_pin.sym} 1440 620 0 0 {name=l142 lab=t_b3}
C {lab_pin.sym} 1480 650 0 0 {name=l143 lab=unit_3}
C {lab_pin.sym} 1480 620 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 760 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1240 760 0 0 {name=l146 lab=t[3]}
C {lab_pin.sym} 1280 790 0 0 {name=l147 lab=t_b3}
C {lab_pin.sym} 1280 760 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l149 lab=t_b3}
C {lab_pin.sym} 1240 900 0 0 {name=l150 lab=t[3]}
C {lab_pin.sym} 1280 930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=M31 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l153 lab=unit_4}
C {lab_pin.sym} 1660 480 0 0 {name=l154 lab=bias_in}
C {lab_pin.sym} 1700 510 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 620 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l157 lab=tail_peak}
C {lab_pin.sym} 1660 620 0 0 {name=l158 lab=t[4]}
C {lab_pin.sym} 1700 650 0 0 {name=l159 lab=unit_4}
C {lab_pin.sym} 1700 620 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 620 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 590 0 0 {name=l161 lab=tail_direct}
C {lab_pin.sym} 1860 620 0 0 {name=l162 lab=t_b4}
C {lab_pin.sym} 1900 650 0 0 {name=l163 lab=unit_4}
C {lab_pin.sym} 1900 620 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 760 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1660 760 0 0 {name=l166 lab=t[4]}
C {lab_pin.sym} 1700 790 0 0 {name=l167 lab=t_b4}
C {lab_pin.sym} 1700 760 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l169 lab=t_b4}
C {lab_pin.sym} 1660 900 0 0 {name=l170 lab=t[4]}
C {lab_pin.sym} 1700 930 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1700 900 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=M36 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l173 lab=unit_5}
C {lab_pin.sym} 2080 480 0 0 {name=l174 lab=bias_in}
C {lab_pin.sym} 2120 510 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2120 480 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 620 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l177 lab=tail_peak}
C {lab_pin.sym} 2080 620 0 0 {name=l178 lab=t[5]}
C {lab_pin.sym} 2120 650 0 0 {name=l179 lab=unit_5}
C {lab_pin.sym} 2120 620 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 620 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 590 0 0 {name=l181 lab=tail_direct}
C {lab_pin.sym} 2280 620 0 0 {name=l182 lab=t_b5}
C {lab_pin.sym} 2320 650 0 0 {name=l183 lab=unit_5}
C {lab_pin.sym} 2320 620 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 760 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2080 760 0 0 {name=l186 lab=t[5]}
C {lab_pin.sym} 2120 790 0 0 {name=l187 lab=t_b5}
C {lab_pin.sym} 2120 760 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l189 lab=t_b5}
C {lab_pin.sym} 2080 900 0 0 {name=l190 lab=t[5]}
C {lab_pin.sym} 2120 930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 480 0 0 {name=M41 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 450 0 0 {name=l193 lab=unit_6}
C {lab_pin.sym} 2500 480 0 0 {name=l194 lab=bias_in}
C {lab_pin.sym} 2540 510 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 620 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l197 lab=tail_peak}
C {lab_pin.sym} 2500 620 0 0 {name=l198 lab=t[6]}
C {lab_pin.sym} 2540 650 0 0 {name=l199 lab=unit_6}
C {lab_pin.sym} 2540 620 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 620 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 590 0 0 {name=l201 lab=tail_direct}
C {lab_pin.sym} 2700 620 0 0 {name=l202 lab=t_b6}
C {lab_pin.sym} 2740 650 0 0 {name=l203 lab=unit_6}
C {lab_pin.sym} 2740 620 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 760 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 730 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2500 760 0 0 {name=l206 lab=t[6]}
C {lab_pin.sym} 2540 790 0 0 {name=l207 lab=t_b6}
C {lab_pin.sym} 2540 760 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 900 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 870 0 0 {name=l209 lab=t_b6}
C {lab_pin.sym} 2500 900 0 0 {name=l210 lab=t[6]}
C {lab_pin.sym} 2540 930 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2540 900 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 480 0 0 {name=M46 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 450 0 0 {name=l213 lab=unit_7}
C {lab_pin.sym} 2920 480 0 0 {name=l214 lab=bias_in}
C {lab_pin.sym} 2960 510 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2960 480 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 620 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 590 0 0 {name=l217 lab=tail_peak}
C {lab_pin.sym} 2920 620 0 0 {name=l218 lab=t[7]}
C {lab_pin.sym} 2960 650 0 0 {name=l219 lab=unit_7}
C {lab_pin.sym} 2960 620 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 620 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 590 0 0 {name=l221 lab=tail_direct}
C {lab_pin.sym} 3120 620 0 0 {name=l222 lab=t_b7}
C {lab_pin.sym} 3160 650 0 0 {name=l223 lab=unit_7}
C {lab_pin.sym} 3160 620 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 760 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 730 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2920 760 0 0 {name=l226 lab=t[7]}
C {lab_pin.sym} 2960 790 0 0 {name=l227 lab=t_b7}
C {lab_pin.sym} 2960 760 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 900 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 870 0 0 {name=l229 lab=t_b7}
C {lab_pin.sym} 2920 900 0 0 {name=l230 lab=t[7]}
C {lab_pin.sym} 2960 930 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2960 900 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 480 0 0 {name=M51 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 450 0 0 {name=l233 lab=unit_8}
C {lab_pin.sym} 3340 480 0 0 {name=l234 lab=bias_in}
C {lab_pin.sym} 3380 510 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3380 480 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 620 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 590 0 0 {name=l237 lab=tail_peak}
C {lab_pin.sym} 3340 620 0 0 {name=l238 lab=t[8]}
C {lab_pin.sym} 3380 650 0 0 {name=l239 lab=unit_8}
C {lab_pin.sym} 3380 620 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 620 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 590 0 0 {name=l241 lab=tail_direct}
C {lab_pin.sym} 3540 620 0 0 {name=l242 lab=t_b8}
C {lab_pin.sym} 3580 650 0 0 {name=l243 lab=unit_8}
C {lab_pin.sym} 3580 620 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 760 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 730 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 3340 760 0 0 {name=l246 lab=t[8]}
C {lab_pin.sym} 3380 790 0 0 {name=l247 lab=t_b8}
C {lab_pin.sym} 3380 760 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 900 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 870 0 0 {name=l249 lab=t_b8}
C {lab_pin.sym} 3340 900 0 0 {name=l250 lab=t[8]}
C {lab_pin.sym} 3380 930 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 3380 900 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 480 0 0 {name=M56 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 450 0 0 {name=l253 lab=unit_9}
C {lab_pin.sym} 3760 480 0 0 {name=l254 lab=bias_in}
C {lab_pin.sym} 3800 510 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 3800 480 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 620 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 590 0 0 {name=l257 lab=tail_peak}
C {lab_pin.sym} 3760 620 0 0 {name=l258 lab=t[9]}
C {lab_pin.sym} 3800 650 0 0 {name=l259 lab=unit_9}
C {lab_pin.sym} 3800 620 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 620 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 590 0 0 {name=l261 lab=tail_direct}
C {lab_pin.sym} 3960 620 0 0 {name=l262 lab=t_b9}
C {lab_pin.sym} 4000 650 0 0 {name=l263 lab=unit_9}
C {lab_pin.sym} 4000 620 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 760 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 730 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 3760 760 0 0 {name=l266 lab=t[9]}
C {lab_pin.sym} 3800 790 0 0 {name=l267 lab=t_b9}
C {lab_pin.sym} 3800 760 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 900 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 870 0 0 {name=l269 lab=t_b9}
C {lab_pin.sym} 3760 900 0 0 {name=l270 lab=t[9]}
C {lab_pin.sym} 3800 930 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3800 900 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 480 0 0 {name=M61 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 0 {name=l273 lab=unit_10}
C {lab_pin.sym} 4180 480 0 0 {name=l274 lab=bias_in}
C {lab_pin.sym} 4220 510 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 4220 480 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 620 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 590 0 0 {name=l277 lab=tail_peak}
C {lab_pin.sym} 4180 620 0 0 {name=l278 lab=t[10]}
C {lab_pin.sym} 4220 650 0 0 {name=l279 lab=unit_10}
C {lab_pin.sym} 4220 620 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 620 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 590 0 0 {name=l281 lab=tail_direct}
C {lab_pin.sym} 4380 620 0 0 {name=l282 lab=t_b10}
C {lab_pin.sym} 4420 650 0 0 {name=l283 lab=unit_10}
C {lab_pin.sym} 4420 620 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 760 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 730 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 4180 760 0 0 {name=l286 lab=t[10]}
C {lab_pin.sym} 4220 790 0 0 {name=l287 lab=t_b10}
C {lab_pin.sym} 4220 760 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 900 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l289 lab=t_b10}
C {lab_pin.sym} 4180 900 0 0 {name=l290 lab=t[10]}
C {lab_pin.sym} 4220 930 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 4220 900 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 480 0 0 {name=M66 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 450 0 0 {name=l293 lab=unit_11}
C {lab_pin.sym} 4600 480 0 0 {name=l294 lab=bias_in}
C {lab_pin.sym} 4640 510 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 4640 480 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 620 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 590 0 0 {name=l297 lab=tail_peak}
C {lab_pin.sym} 4600 620 0 0 {name=l298 lab=t[11]}
C {lab_pin.sym} 4640 650 0 0 {name=l299 lab=unit_11}
C {lab_pin.sym} 4640 620 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 620 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4840 590 0 0 {name=l301 lab=tail_direct}
C {lab_pin.sym} 4800 620 0 0 {name=l302 lab=t_b11}
C {lab_pin.sym} 4840 650 0 0 {name=l303 lab=unit_11}
C {lab_pin.sym} 4840 620 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 760 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 730 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 4600 760 0 0 {name=l306 lab=t[11]}
C {lab_pin.sym} 4640 790 0 0 {name=l307 lab=t_b11}
C {lab_pin.sym} 4640 760 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 900 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 870 0 0 {name=l309 lab=t_b11}
C {lab_pin.sym} 4600 900 0 0 {name=l310 lab=t[11]}
C {lab_pin.sym} 4640 930 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 4640 900 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 480 0 0 {name=M71 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 450 0 0 {name=l313 lab=unit_12}
C {lab_pin.sym} 5020 480 0 0 {name=l314 lab=bias_in}
C {lab_pin.sym} 5060 510 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 5060 480 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 620 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 590 0 0 {name=l317 lab=tail_peak}
C {lab_pin.sym} 5020 620 0 0 {name=l318 lab=t[12]}
C {lab_pin.sym} 5060 650 0 0 {name=l319 lab=unit_12}
C {lab_pin.sym} 5060 620 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 620 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 590 0 0 {name=l321 lab=tail_direct}
C {lab_pin.sym} 5220 620 0 0 {name=l322 lab=t_b12}
C {lab_pin.sym} 5260 650 0 0 {name=l323 lab=unit_12}
C {lab_pin.sym} 5260 620 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 760 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 730 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 5020 760 0 0 {name=l326 lab=t[12]}
C {lab_pin.sym} 5060 790 0 0 {name=l327 lab=t_b12}
C {lab_pin.sym} 5060 760 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 900 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 870 0 0 {name=l329 lab=t_b12}
C {lab_pin.sym} 5020 900 0 0 {name=l330 lab=t[12]}
C {lab_pin.sym} 5060 930 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 5060 900 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 480 0 0 {name=M76 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 450 0 0 {name=l333 lab=unit_13}
C {lab_pin.sym} 5440 480 0 0 {name=l334 lab=bias_in}
C {lab_pin.sym} 5480 510 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 5480 480 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 620 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 590 0 0 {name=l337 lab=tail_peak}
C {lab_pin.sym} 5440 620 0 0 {name=l338 lab=t[13]}
C {lab_pin.sym} 5480 650 0 0 {name=l339 lab=unit_13}
C {lab_pin.sym} 5480 620 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 620 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 590 0 0 {name=l341 lab=tail_direct}
C {lab_pin.sym} 5640 620 0 0 {name=l342 lab=t_b13}
C {lab_pin.sym} 5680 650 0 0 {name=l343 lab=unit_13}
C {lab_pin.sym} 5680 620 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 760 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 730 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 5440 760 0 0 {name=l346 lab=t[13]}
C {lab_pin.sym} 5480 790 0 0 {name=l347 lab=t_b13}
C {lab_pin.sym} 5480 760 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 900 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 870 0 0 {name=l349 lab=t_b13}
C {lab_pin.sym} 5440 900 0 0 {name=l350 lab=t[13]}
C {lab_pin.sym} 5480 930 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 5480 900 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 480 0 0 {name=M81 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 450 0 0 {name=l353 lab=unit_14}
C {lab_pin.sym} 5860 480 0 0 {name=l354 lab=bias_in}
C {lab_pin.sym} 5900 510 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 5900 480 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 620 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 590 0 0 {name=l357 lab=tail_peak}
C {lab_pin.sym} 5860 620 0 0 {name=l358 lab=t[14]}
C {lab_pin.sym} 5900 650 0 0 {name=l359 lab=unit_14}
C {lab_pin.sym} 5900 620 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 620 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6100 590 0 0 {name=l361 lab=tail_direct}
C {lab_pin.sym} 6060 620 0 0 {name=l362 lab=t_b14}
C {lab_pin.sym} 6100 650 0 0 {name=l363 lab=unit_14}
C {lab_pin.sym} 6100 620 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 760 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 730 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 5860 760 0 0 {name=l366 lab=t[14]}
C {lab_pin.sym} 5900 790 0 0 {name=l367 lab=t_b14}
C {lab_pin.sym} 5900 760 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 900 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 870 0 0 {name=l369 lab=t_b14}
C {lab_pin.sym} 5860 900 0 0 {name=l370 lab=t[14]}
C {lab_pin.sym} 5900 930 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 5900 900 0 0 {name=l372 lab=vss}
