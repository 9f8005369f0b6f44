v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SST driver, four slices} -600 -520 0 0 0.2 0.2 {}
T {One gate node drives every slice, so en low turns the pull-ups on and the pull-downs off. Each slice returns through one rppd, shared by its pull-up and pull-down.} -600 -480 0 0 0.2 0.2 {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=pad}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vss}
T {pre-driver} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -100 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -470 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} -430 -70 0 0 {name=l3 lab=d_bar}
C {lab_pin.sym} -430 -100 0 0 {name=l4 lab=vdd}
T {4u, twice M2} -410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -30 0 0 {name=l5 lab=d_bar}
C {lab_pin.sym} -470 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} -430 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -430 0 0 0 {name=l8 lab=vss}
T {2u, fanout near 2 from the serialiser} -410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -200 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -110 -200 0 0 {name=l10 lab=d_bar}
C {lab_pin.sym} -70 -170 0 0 {name=l11 lab=gate_bar}
C {lab_pin.sym} -70 -200 0 0 {name=l12 lab=vdd}
T {8u, rises like the stack falls} -50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -100 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -110 -100 0 0 {name=l14 lab=en}
C {lab_pin.sym} -70 -70 0 0 {name=l15 lab=gate_bar}
C {lab_pin.sym} -70 -100 0 0 {name=l16 lab=vdd}
T {8u, matches M3} -50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 0 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -30 0 0 {name=l17 lab=gate_bar}
C {lab_pin.sym} -110 0 0 0 {name=l18 lab=d_bar}
C {lab_pin.sym} -70 30 0 0 {name=l19 lab=stack}
C {lab_pin.sym} -70 0 0 0 {name=l20 lab=vss}
T {8u, fanout near 4 into M7 and M8} -50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 100 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 70 0 0 {name=l21 lab=stack}
C {lab_pin.sym} -110 100 0 0 {name=l22 lab=en}
C {lab_pin.sym} -70 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -70 100 0 0 {name=l24 lab=vss}
T {8u, matches M5} -50 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -100 0 0 {name=M7 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 250 -100 0 0 {name=l26 lab=gate_bar}
C {lab_pin.sym} 290 -70 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 290 -100 0 0 {name=l28 lab=vdd}
T {50u, sets the pad duty error within 10 ps over corners} 310 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 0 0 0 {name=M8 l=0.13u w=21u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 290 -30 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 250 0 0 0 {name=l30 lab=gate_bar}
C {lab_pin.sym} 290 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 290 0 0 0 {name=l32 lab=vss}
T {21u, fanout near 7, sharp gate edges} 310 -20 0 0 0.2 0.2 {}
T {slices} 480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=M9 l=0.13u w=63u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 700 -100 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 740 -70 0 0 {name=l35 lab=slice0}
C {lab_pin.sym} 740 -100 0 0 {name=l36 lab=vdd}
T {63u, 34 ohm at typical} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M10 l=0.13u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l37 lab=slice0}
C {lab_pin.sym} 700 0 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 740 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l40 lab=vss}
T {21u, 34 ohm at typical} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 120 0 0 {name=R1 w=4u l=2.35u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 750 90 0 0 {name=l41 lab=slice0}
C {lab_pin.sym} 750 150 0 0 {name=l42 lab=pad}
T {170 ohm, at least 79% of the slice at every corner} 780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -100 0 0 {name=M11 l=0.13u w=63u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1190 -130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1150 -100 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 1190 -70 0 0 {name=l45 lab=slice1}
C {lab_pin.sym} 1190 -100 0 0 {name=l46 lab=vdd}
T {63u, as M9} 1210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 0 0 0 {name=M12 l=0.13u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 -30 0 0 {name=l47 lab=slice1}
C {lab_pin.sym} 1150 0 0 0 {name=l48 lab=gate}
C {lab_pin.sym} 1190 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1190 0 0 0 {name=l50 lab=vss}
T {21u, as M10} 1210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 120 0 0 {name=R2 w=4u l=2.35u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 90 0 0 {name=l51 lab=slice1}
C {lab_pin.sym} 1200 150 0 0 {name=l52 lab=pad}
T {as R1} 1230 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=M13 l=0.13u w=63u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1600 -100 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 1640 -70 0 0 {name=l55 lab=slice2}
C {lab_pin.sym} 1640 -100 0 0 {name=l56 lab=vdd}
T {63u, as M9} 1660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=M14 l=0.13u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l57 lab=slice2}
C {lab_pin.sym} 1600 0 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1640 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l60 lab=vss}
T {21u, as M10} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 120 0 0 {name=R3 w=4u l=2.35u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1650 90 0 0 {name=l61 lab=slice2}
C {lab_pin.sym} 1650 150 0 0 {name=l62 lab=pad}
T {as R1} 1680 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 -100 0 0 {name=M15 l=0.13u w=63u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2090 -130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2050 -100 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 2090 -70 0 0 {name=l65 lab=slice3}
C {lab_pin.sym} 2090 -100 0 0 {name=l66 lab=vdd}
T {63u, as M9} 2110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 0 0 0 {name=M16 l=0.13u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2090 -30 0 0 {name=l67 lab=slice3}
C {lab_pin.sym} 2050 0 0 0 {name=l68 lab=gate}
C {lab_pin.sym} 2090 30 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2090 0 0 0 {name=l70 lab=vss}
T {21u, as M10} 2110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 120 0 0 {name=R4 w=4u l=2.35u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2100 90 0 0 {name=l71 lab=slice3}
C {lab_pin.sym} 2100 150 0 0 {name=l72 lab=pad}
T {as R1} 2130 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 -100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2640 -130 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 2640 -70 0 0 {name=l74 lab=vss}
T {gate route across the slices, about 150 um} 2670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 0 {name=l75 lab=pad}
C {lab_pin.sym} 2640 30 0 0 {name=l76 lab=vss}
T {slices to pad} 2670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 70 0 0 {name=l77 lab=gate_bar}
C {lab_pin.sym} 2640 130 0 0 {name=l78 lab=vss}
T {pre-driver route} 2670 80 0 0 0.2 0.2 {}
