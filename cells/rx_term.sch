v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receiver termination} -800 -700 0 0 0.4 0.4 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=pad}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=vddt}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=4u l=5.9u model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vddt}
T {8 x 400 ohm in parallel: 32 um of width for the 12 mA of a 0, and area for matching} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=vss}
T {bank wiring, about 30 um} 440 -320 0 0 0.2 0.2 {}
