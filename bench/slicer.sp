Slicer resolution and offset

.param vcm=0.85
.param first=25m second=-25m third=25m fourth=-25m
.csparam supply={vdd}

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

* Drive one level a cycle, +25, -25, +25 and -25 mV for the resolution
Vdiff vd vss pwl(0 {first} 0.9n {first} 0.91n {second} 1.9n {second} 1.91n {third} 2.9n {third}
+ 2.91n {fourth} 3.9n {fourth})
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

* Start every operating point from gmin stepping, because plain Newton
* iterations spend 100 steps on this deck before they hand over to it
.option noopiter

.control
set num_threads=1

* Time ck to the SR latch output on edges 3 (+25 mV) and 4 (-25 mV)
* Steps of up to 5 ps move the resolution time by at most 0.2 ps against 2 ps.
echo slicer: resolving 25 mV of either sign
tran 2p 4.2n 0 5p
let half = supply / 2
let resolve_pos = -1
let resolve_neg = -1
meas tran resolve_pos trig v(ck) val=$&half rise=3 targ v(xdut.lq) val=$&half td=2.2n rise=1
meas tran resolve_neg trig v(ck) val=$&half rise=4 targ v(xdut.lq) val=$&half td=3.2n fall=1
if resolve_pos <= 0 | resolve_neg <= 0
  echo slicer: 25 mV was not resolved within its cycle
  quit 1
end
let resolve_ps = 1e12 * max(resolve_pos, resolve_neg)
echo resolve_ps = $&resolve_ps

* Average the slicer power over the four cycles
meas tran supply_current avg i(Vdut) from=0.2n to=4.2n
let power_uw = -supply_current * supply * 1e6
echo power_uw = $&power_uw

.include bench/slicer_offset.inc
.endc

.end
