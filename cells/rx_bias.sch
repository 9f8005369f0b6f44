v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receiver bias} -800 -700 0 0 0.4 0.4 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -800 -580 0 0 {name=p2 lab=en}
C {opin.sym} -800 -560 0 0 {name=p3 lab=iref_eq}
C {opin.sym} -800 -540 0 0 {name=p4 lab=iref_clk}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=vss}
T {Reference input, opened at its source switch in idle} -40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1 l=1u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -210 0 0 {name=l3 lab=input_source}
C {lab_pin.sym} 20 -240 0 0 {name=l4 lab=vss}
T {matches the equaliser's own diode: 0.55 to 0.75 V on the pin} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M2 l=0.13u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l5 lab=input_source}
C {lab_pin.sym} 380 -240 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -240 0 0 {name=l8 lab=vss}
T {source switch with its gate at the full supply; under 20 mV at 50 uA} 460 -260 0 0 0.2 0.2 {}
T {Equaliser output, 50 uA sourced} -40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=1u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=gate_eq}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=eq_source}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {matches M1} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=eq_source}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {matches M2} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=gate_eq}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=gate_eq}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {32u: puts gate_eq near the pin's level, so both mirrors see equal drain voltages and the tail holds within 2% at ss and -20 C} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=gate_eq}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=iref_eq}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {matches M5} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l27 lab=gate_eq}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=vdd}
T {holds M6 off in idle} 1660 -20 0 0 0.2 0.2 {}
T {Clock receiver output, 20 uA sourced} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M8 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l29 lab=gate_clk}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=clk_source}
C {lab_pin.sym} 20 240 0 0 {name=l32 lab=vss}
T {two fingers: 20 uA} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=clk_source}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=en}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=vss}
T {scaled with M8, so every switch drops the same} 460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M10 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l38 lab=gate_clk}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=gate_clk}
C {lab_pin.sym} 820 240 0 0 {name=l40 lab=vdd}
T {about the current density of M5} 860 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=M11 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l42 lab=gate_clk}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=iref_clk}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=vdd}
T {matches M10} 1260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=gate_clk}
C {lab_pin.sym} 1620 240 0 0 {name=l48 lab=vdd}
T {holds M11 off in idle} 1660 220 0 0 0.2 0.2 {}
T {Idle: both outputs pulled low, so the mirrors they feed turn off at once} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {minimum inverter for en} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l53 lab=en_b}
C {lab_pin.sym} 380 480 0 0 {name=l54 lab=en}
C {lab_pin.sym} 420 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=iref_eq}
C {lab_pin.sym} 780 480 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 820 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=vss}
T {discharges the equaliser's mirror gates, which would otherwise leak down for 100 ns} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=iref_clk}
C {lab_pin.sym} 1180 480 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 1220 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=vss}
T {the same for the clock receiver} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l65 lab=iref_eq}
C {lab_pin.sym} 2000 30 0 0 {name=l66 lab=vss}
T {route to the equaliser} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 240 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 210 0 0 {name=l67 lab=iref_clk}
C {lab_pin.sym} 2000 270 0 0 {name=l68 lab=vss}
T {route to the clock receiver} 2040 220 0 0 0.2 0.2 {}
