v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Damped supply decoupling} -600 -520 0 0 0.2 0.2 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=165u l=1u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=plate}
T {165u wide for 2 ohm, which damps the bank against the package loop with the least droop} 30 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -30 60 0 0 {name=M1 l=2u w=8000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -10 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -50 60 0 0 {name=l4 lab=plate}
C {lab_pin.sym} -10 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -10 60 0 0 {name=l6 lab=vss}
T {16000 um2 at 12.7 fF/um2 for 200 pF, 2u gates keep the channel resistance near 0.1 ohm} 10 40 0 0 0.2 0.2 {}
