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

* Start the filter at the mid level to skip its settling
.ic v(vref)={0.75*vdd} v(xvref.mid1)={0.75*vdd} v(xvref.mid2)={0.75*vdd}

.control
set num_threads=1
tran 2p 24n 0 8p
.include bench/clkrx_duty.inc
.endc
.end
