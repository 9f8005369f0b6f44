clock receiver duty cycle with the channel's swing, one mismatch sample

.param period=1n tedge=250p

* Feed the supplies, the receiver from its own source
Vvdd vdd 0 {vdd}
Vvdd_rx vdd_rx 0 {vdd}
Vvddt vddt 0 {vdd}
Vvss vss 0 0

* Drive the pad as the channel leaves it, 0.3 V about the mid level with slow edges
Vclk clk 0 pulse({0.25*vdd} {0.75*vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period})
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

* Start the filters 14 ns into their settling from the mid level
* The filters settle with a time constant of about 8 ns, so the duty still moves
* by 0.2 ps a cycle when the row times it, 18 ns after a start with vref at the
* mid level and vref_eq at the pad's DC level. The values below are the state of
* such a run at 14 ns (typical), and each follows the pad's own DC offset in a
* mismatch sample by the share that it has taken up by then.
.param pad_error=0
.ic v(xvref.mid1)={0.75*vdd+3.46e-3+0.68*pad_error} v(xvref.mid2)={0.75*vdd+0.75e-3+0.69*pad_error}
+ v(vref)={0.75*vdd-1.05e-3+0.62*pad_error} v(xvref.eq_mid1)={0.75*vdd+0.63e-3+0.76*pad_error}
+ v(xvref.eq_mid2)={0.75*vdd-4.59e-3+0.82*pad_error} v(vref_eq)={0.75*vdd-11.10e-3+0.86*pad_error}
+ v(xrx.vref_in)={0.75*vdd-2.80e-3+0.47*pad_error}

.control
set num_threads=1

* Read the pad's offset from the mid level of its divider at DC
op
let pad_error = v(pad) - 0.625 * v(vdd)
alterparam pad_error = $&pad_error
reset

* Run to just past the last edge that the duty reads, at 8.7 ns
tran 2p 9n 0 8p
.include bench/clkrx_duty.inc
.endc
.end
