v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference filters} -800 -700 0 0 0.4 0.4 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=pad}
C {opin.sym} -800 -580 0 0 {name=p2 lab=vref}
C {opin.sym} -800 -560 0 0 {name=p3 lab=vref_eq}
C {iopin.sym} -800 -540 0 0 {name=p4 lab=vddt}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=vss}
T {Clock receiver reference} -40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R1 w=2u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=mid1}
T {600 ohm: 12x the termination; 2u for 0.5 mA of ripple current} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -240 0 0 {name=C1 model=cap_cmim w=35.4u l=35.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=l3 lab=mid1}
C {lab_pin.sym} 300 -210 0 0 {name=l4 lab=vddt}
T {1.9 pF: 2.3 ns with R1, half on each rail so vref moves half of vddt} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -240 0 0 {name=C2 model=cap_cmim w=35.4u l=35.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l5 lab=mid1}
C {lab_pin.sym} 600 -210 0 0 {name=l6 lab=vss}
T {the vss half of C1} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -240 0 0 {name=R2 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -270 0 0 {name=l7 lab=mid1}
C {lab_pin.sym} 900 -210 0 0 {name=l8 lab=mid2}
T {1.2 kohm: 1.2 ns with C3 and C4} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -240 0 0 {name=C3 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -270 0 0 {name=l9 lab=mid2}
C {lab_pin.sym} 1200 -210 0 0 {name=l10 lab=vddt}
T {0.5 pF} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -240 0 0 {name=C4 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -270 0 0 {name=l11 lab=mid2}
C {lab_pin.sym} 1500 -210 0 0 {name=l12 lab=vss}
T {the vss half of the second section} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -240 0 0 {name=R3 w=1u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -270 0 0 {name=l13 lab=mid2}
C {lab_pin.sym} 1800 -210 0 0 {name=l14 lab=vref}
T {6 kohm: 2.4 ns with C5 and C6} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -240 0 0 {name=C5 model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -270 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 2100 -210 0 0 {name=l16 lab=vddt}
T {0.18 pF: with the local filter of rx_clkrx, the 0.4 pF of the last section} 2140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -240 0 0 {name=C6 model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -270 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 2400 -210 0 0 {name=l18 lab=vss}
T {the vss half of the last section} 2440 -260 0 0 0.2 0.2 {}
T {Equaliser reference, a copy of the first, so the data cannot reach the clock receiver's} -40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R4 w=2u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l19 lab=pad}
C {lab_pin.sym} 0 90 0 0 {name=l20 lab=eq_mid1}
T {matches R1} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C7 model=cap_cmim w=35.9u l=35.9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l21 lab=eq_mid1}
C {lab_pin.sym} 300 90 0 0 {name=l22 lab=vddt}
T {3% more area than C8, because the bodies of R4 to R6 load vref_eq towards vss, and the pads move a little more than half of vddt at fast} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 60 0 0 {name=C8 model=cap_cmim w=34.9u l=34.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=eq_mid1}
C {lab_pin.sym} 600 90 0 0 {name=l24 lab=vss}
T {the vss side of the first section} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=R5 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 30 0 0 {name=l25 lab=eq_mid1}
C {lab_pin.sym} 900 90 0 0 {name=l26 lab=eq_mid2}
T {matches R2} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=C9 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l27 lab=eq_mid2}
C {lab_pin.sym} 1200 90 0 0 {name=l28 lab=vddt}
T {3% more area than C10, as for C7} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C10 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l29 lab=eq_mid2}
C {lab_pin.sym} 1500 90 0 0 {name=l30 lab=vss}
T {the vss side of the second section} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 60 0 0 {name=R6 w=1u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=eq_mid2}
C {lab_pin.sym} 1800 90 0 0 {name=l32 lab=vref_eq}
T {4.5 kohm: 2 ns with C11, C12 and the equaliser's vref wiring, so vref_eq settles with vref} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 60 0 0 {name=C11 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=vref_eq}
C {lab_pin.sym} 2100 90 0 0 {name=l34 lab=vddt}
T {0.44 pF in all with C12 and the wiring, so that the equaliser's outputs, which follow vdd, move vref_eq through the pairs' gate-drain capacitance 20 dB below the signal} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 60 0 0 {name=C12 model=cap_cmim w=10.95u l=10.95u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l35 lab=vref_eq}
C {lab_pin.sym} 2400 90 0 0 {name=l36 lab=vss}
T {the vss side of the last section, 20% smaller, because the drawn vref wiring and the pairs' gates load vref_eq towards vss} 2440 40 0 0 0.2 0.2 {}
