Slicer resolution and offset

.param vcm=0.85
.param ramp_start=6.9n ramp_time=80n ramp_span=80m

* Feed the supplies, the slicer on its own rail for its power
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0

* Buffer the clocks through 200 ohm and two inverters
Vck_src ck_src vss pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Vckb_src ckb_src vss pulse({vdd} 0 0.2n 50p 50p 450p 1n)
Xrck ck_src ck_in vss rppd w=2u l=1.6u b=0 m=1
Xrckb ckb_src ckb_in vss rppd w=2u l=1.6u b=0 m=1
Xck1p ck_mid ck_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xck1n ck_mid ck_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xck2p ck ck_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
Xck2n ck ck_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Xckb1p ckb_mid ckb_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xckb1n ckb_mid ckb_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xckb2p ckb ckb_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
Xckb2n ckb ckb_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* Drive +25, -25, +25 and -25 mV, hold -40 mV, then ramp to +40 mV at 1 mV a cycle
Vdiff vd vss pwl(0 25m 0.9n 25m 0.91n -25m 1.9n -25m 1.91n 25m 2.9n 25m 2.91n -25m 3.9n -25m
+ 3.91n -40m {ramp_start} -40m {ramp_start+ramp_time} 40m)
Bp inp_src vss v={vcm}+0.5*v(vd)
Bn inn_src vss v={vcm}-0.5*v(vd)

* Model the combiner as 1.5 kohm of rppd and 10 fF a side
Xrp inp_src inp vss rppd w=1u l=5.8u b=0 m=1
Xrn inn_src inn vss rppd w=1u l=5.8u b=0 m=1
Xcp inp vss cparasitic C=10f
Xcn inn vss cparasitic C=10f

* Place the slicer
Xdut inp inn ck ckb q vdd_dut vss rx_slicer

* Load q with a demultiplexer flop input
Xloadp q_load q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xloadn q_load q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.tran 2p {ramp_start+ramp_time+1n}

* Time ck to the SR latch output on edges 3 (+25 mV) and 4 (-25 mV)
.meas tran resolve_pos trig v(ck) val={vdd/2} rise=3 targ v(xdut.lq) val={vdd/2} td=2.2n rise=1
.meas tran resolve_neg trig v(ck) val={vdd/2} rise=4 targ v(xdut.lq) val={vdd/2} td=3.2n fall=1
.meas tran resolve_ps param='max(resolve_pos,resolve_neg)*1e12'

* Find the first ramp edge that decides 1, less half a step
.meas tran ramp_edge when v(ck)={vdd/2} rise=8
.meas tran flip when v(xdut.lq)={vdd/2} rise=1 td=6n
.meas tran offset_mv param='1e3*(-ramp_span/2+ramp_span*(ramp_edge+floor((flip-ramp_edge)/1n)*1n-ramp_start)/ramp_time)-0.5*1e3*ramp_span*1n/ramp_time'

* Average the slicer power over the ramp
.meas tran supply_current avg i(Vdut) from=7n to={ramp_start+ramp_time}
.meas tran power_uw param='-supply_current*vdd*1e6'

.control
set num_threads=1
.endc

.end
