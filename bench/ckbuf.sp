rx_ckbuf skew and delay

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock source and shaping inverter
Vsrc src vss pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
Xsp pre src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsn pre src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* delay line output buffer
Xdp in pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xdn in pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* buffer under test and its loads
Xdut in ck ckb vdd vss rx_ckbuf
Xlck ck vss cparasitic C=40f
Xlckb ckb vss cparasitic C=40f

.control
set num_threads=1
tran 1p 2.5n

* measure the second rising and falling edges, one cycle after the operating point
let half = v(vdd)[0] / 2
meas tran tin_r when v(in)=half rise=2
meas tran tin_f when v(in)=half fall=2
meas tran tck_r when v(ck)=half rise=2
meas tran tck_f when v(ck)=half fall=2
meas tran tckb_r when v(ckb)=half rise=2
meas tran tckb_f when v(ckb)=half fall=2

* report skew and delay
let skew_r = abs(tck_r - tckb_f)
let skew_f = abs(tck_f - tckb_r)
let ckbuf_skew_ps = 1e12 * max(skew_r, skew_f)
let ckbuf_delay_rise_ps = 1e12 * (tck_r - tin_r)
let ckbuf_delay_fall_ps = 1e12 * (tck_f - tin_f)
let ckbuf_skew_rise_ps = 1e12 * (tck_r - tckb_f)
let ckbuf_skew_fall_ps = 1e12 * (tck_f - tckb_r)
print ckbuf_skew_ps ckbuf_skew_rise_ps ckbuf_skew_fall_ps ckbuf_delay_rise_ps ckbuf_delay_fall_ps
.endc
.end
