clock receiver delay, duty cycle and supply current

.param period=1n tedge=30p

* Feed the supplies, the receiver from its own source
Vvdd vdd 0 {vdd}
Vvdd_rx vdd_rx 0 {vdd}
Vvddt vddt 0 {vdd}
Vvss vss 0 0

* Drive the pad from 0.6 V to vddt through 50 ohm
Vclk clk 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period})
Xsource clk pad vss rppd w=4u l=5.9u m=8 b=0
Xpad pad vss cparasitic c=200f

* Terminate, filter and receive
Xterm pad vddt vss rx_term
Xvref pad vref vref_eq vddt vss rx_vref
Xrx pad vref en ck vdd_rx vss rx_clkrx

* Drive the enable from a CMOS gate
Ven en_in 0 0
Xen_p en en_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen_n en en_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* Load with one delay stage input and its wire
Xload_p load ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xload_n load ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xwire ck vss cparasitic c=10f
Xload_wire load vss cparasitic c=5f

* Start the filter at the mid level to skip its settling
.ic v(vref)={0.75*vdd} v(xvref.mid1)={0.75*vdd} v(xvref.mid2)={0.75*vdd}

.control
set num_threads=1
tran 1p 37n 0 3p
let half = 0.5 * v(vdd)[0]
let mid = 0.75 * v(vdd)[0]

* Time the edges of cycles 30 and 35
meas tran ck_rise when v(ck)=$&half rise=30
meas tran ck_fall when v(ck)=$&half fall=30
meas tran ck_rise_next when v(ck)=$&half rise=31
let pad_start = ck_rise - 1n
meas tran pad_rise when v(pad)=$&mid rise=1 td=$&pad_start
meas tran ck_rise_b when v(ck)=$&half rise=35
meas tran ck_fall_b when v(ck)=$&half fall=35
meas tran ck_rise_b_next when v(ck)=$&half rise=36

* Average the current and vref over whole cycles
meas tran rx_current avg i(Vvdd_rx) from=ck_rise to=ck_rise_b
meas tran vref_ripple pp v(vref) from=ck_rise to=ck_rise_b
meas tran vref_mean avg v(vref) from=ck_rise to=ck_rise_b
meas tran pad_mean avg v(pad) from=ck_rise to=ck_rise_b

* Report delay, duty-cycle error and current
let clkrx_delay_ps = 1e12 * (ck_rise - pad_rise)
let high_a = ck_fall - ck_rise
let high_b = ck_fall_b - ck_rise_b
let clkrx_duty_ps = 1e12 * (0.5 * (high_a + high_b) - 0.25 * (ck_rise_next - ck_rise + ck_rise_b_next - ck_rise_b))
let clkrx_current_ua = -1e6 * rx_current
let clkrx_vref_ripple_mv = 1e3 * vref_ripple
let clkrx_vref_error_mv = 1e3 * (vref_mean - pad_mean)
print clkrx_delay_ps clkrx_duty_ps clkrx_current_ua clkrx_vref_ripple_mv clkrx_vref_error_mv
.endc
.end
