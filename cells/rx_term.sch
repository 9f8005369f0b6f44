v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receiver termination} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vddt}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=5.9u model=rppd body=vddt spiceprefix=X b=0 m=8}
T {8 x 400 ohm in parallel: 32 um of width
for the 12 mA of a 0, and area for
matching. Body and wire load return to
vddt because the cell has no vss pin} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vddt}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {bank wiring, about 30 um} 360 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vddt}
