v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference filter} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {opin.sym} -400 -380 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vddt}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {600 ohm: 12x the termination, so the
clock pad sees 4% more load; 2u for 0.5
mA of ripple current} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid1}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1 model=cap_cmim w=35.4u l=35.4u m=1 spiceprefix=X}
T {1.9 pF: 2.3 ns with R1, half of it on
each rail so vref moves half of vddt} 360 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vddt}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2 model=cap_cmim w=35.4u l=35.4u m=1 spiceprefix=X}
T {1.9 pF: the vss half of C1} 680 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=mid1}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.2 kohm: 1.2 ns with C3 and C4, twice
R1 to load the first section little} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 0 {name=l7 lab=mid1}
C {lab_pin.sym} 0 250 0 0 {name=l8 lab=mid2}
C {sg13g2_pr/cap_cmim.sym} 320 220 0 0 {name=C3 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {0.5 pF: the vddt half of the second
section} 360 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 0 {name=l9 lab=mid2}
C {lab_pin.sym} 320 250 0 0 {name=l10 lab=vddt}
C {sg13g2_pr/cap_cmim.sym} 640 220 0 0 {name=C4 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {0.5 pF: the vss half of the second
section} 680 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 190 0 0 {name=l11 lab=mid2}
C {lab_pin.sym} 640 250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R3 w=1u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm: 2.4 ns with C5 and C6, three
poles for 1 mV ripple at fast and 40 ns
settling at slow} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 0 {name=l13 lab=mid2}
C {lab_pin.sym} 0 470 0 0 {name=l14 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=C5 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {0.2 pF: the vddt half of the last
section} 360 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 320 470 0 0 {name=l16 lab=vddt}
C {sg13g2_pr/cap_cmim.sym} 640 440 0 0 {name=C6 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {0.2 pF: the vss half of the last section} 680 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 410 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 640 470 0 0 {name=l18 lab=vss}
