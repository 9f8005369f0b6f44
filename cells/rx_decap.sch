v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Termination rail decoupling} -600 -520 0 0 0.2 0.2 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vddt}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=660u l=1u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vddt}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=plate}
T {660u wide for 0.5 ohm, below the 0.84 ohm of a flat rail, because most of the termination current lies above the resonance with the package} 30 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -30 60 0 0 {name=M1 l=2u w=48000u ng=4800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -10 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -50 60 0 0 {name=l4 lab=plate}
C {lab_pin.sym} -10 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -10 60 0 0 {name=l6 lab=vss}
T {96000 um2 at 12.7 fF/um2 for 1.2 nF, six times decap, because each termination switches 12 mA at 2 Gb/s} 10 40 0 0 0.2 0.2 {}
