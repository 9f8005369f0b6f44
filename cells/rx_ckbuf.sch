v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary clock buffer} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -360 0 0 {name=p3 lab=ckb}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {in phase path} 460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MA1p l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {strong pmos, so ck falls in step with ckb rising} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MA1n l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 480 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MT1n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 480 320 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l11 lab=a2}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vss}
T {always on, its delay stands in for the third inversion of ckb} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MT1p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 480 480 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 450 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 640 0 0 {name=MA2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 480 640 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 520 610 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 520 640 0 0 {name=l20 lab=vdd}
T {output stage for 40 fF} 560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MA2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 480 800 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 520 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l24 lab=vss}
T {inverted path} 960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vdd}
T {small, to keep the input load low} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MB1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 980 160 0 0 {name=l30 lab=in}
C {lab_pin.sym} 1020 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MB2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 980 320 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1020 290 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l36 lab=vdd}
T {sets the ckb path delay against the pass gate} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MB2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 980 480 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1020 510 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MB3p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 980 640 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 1020 610 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l44 lab=vdd}
T {output stage for 40 fF} 1060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MB3n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 980 800 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 1020 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l48 lab=vss}
T {crossing alignment} 1460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MX1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1520 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vdd}
T {weak cross-coupled pair, holds the crossings together across corners} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MX1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 1480 160 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1520 190 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MX2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 1480 320 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1520 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MX2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 1480 480 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1520 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l64 lab=vss}
T {wire estimates} 1960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Ca1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 2000 30 0 0 {name=l66 lab=vss}
T {about 10 um of wire} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 160 0 0 {name=Ca2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 130 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 2000 190 0 0 {name=l68 lab=vss}
T {about 10 um of wire} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 320 0 0 {name=Cb1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 290 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 2000 350 0 0 {name=l70 lab=vss}
T {about 10 um of wire} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 480 0 0 {name=Cb2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 450 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 2000 510 0 0 {name=l72 lab=vss}
T {about 10 um of wire} 2060 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 640 0 0 {name=Cck model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 2000 670 0 0 {name=l74 lab=vss}
T {about 30 um of wire} 2060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=Cckb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 2000 830 0 0 {name=l76 lab=vss}
T {about 30 um of wire} 2060 790 0 0 0.2 0.2 {}
