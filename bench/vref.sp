OTTRA reference settling and ripple with the clock receiver and the equaliser on the filters

.include bench/eq_load.inc

.param period=1n tedge=30p

* Feed the supplies and the static controls
Vvddt vddt 0 {vdd}
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* Drive the clock through a 50 ohm rppd source, and hold the data pad at 1
Vclk clk 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period})

* One lane front end for each start: clock and data terminations, the reference block,
* the bias, the clock receiver into its first delay stage, and the equaliser at code 8
.subckt front clk pad vref vref_eq hi lo vdd vddt vss
Xsource clk pad vss rppd w=4u l=5.9u m=8 b=0
Xpad pad vss cparasitic c=200f
Xterm pad vddt vss rx_term
Xvref pad vref vref_eq vddt vss rx_vref
Xdata_source vdd data_pad vss rppd w=4u l=5.9u m=8 b=0
Xdata_pad data_pad vss cparasitic c=200f
Xterm_data data_pad vddt vss rx_term
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xiref iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref hi iref_eq iref_clk vdd vss rx_bias
Xclkrx pad vref hi ck vdd vss rx_clkrx
Xstage ck ck_line lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd vss rx_dly_stage
Xeq data_pad vref_eq lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi iref_eq outp outn vdd vddt vss rx_eq
Xload outp outn vdd vss eq_load
.ends front
Xhigh clk pad_high vref_high vref_eq_high hi lo vdd vddt vss front
Xlow clk pad_low vref_low vref_eq_low hi lo vdd vddt vss front

* Probe the termination at the current of a 0
Xterm_probe probe vddt vss rx_term
Iprobe probe 0 dc 12m

* Start one front end with its filters at vddt and the other at vss
.ic v(vref_high)={vdd} v(xhigh.xvref.mid1)={vdd} v(xhigh.xvref.mid2)={vdd}
+ v(vref_eq_high)={vdd} v(xhigh.xvref.eq_mid1)={vdd} v(xhigh.xvref.eq_mid2)={vdd}
+ v(vref_low)=0 v(xlow.xvref.mid1)=0 v(xlow.xvref.mid2)=0
+ v(vref_eq_low)=0 v(xlow.xvref.eq_mid1)=0 v(xlow.xvref.eq_mid2)=0

.control
set num_threads=1
tran 5p 80n 0 10p
linearize
let rx_term_ohm = (v(vddt)[0] - v(probe)[0]) / 12m

* Measure the clock receiver's reference against the pad
let input_high = v(pad_high)
let input_low = v(pad_low)
let output_high = v(vref_high)
let output_low = v(vref_low)
.include bench/vref_measure.inc
let clock_settle_ns = settle_ns
let clock_ripple_mv = ripple_mv
let clock_error_mv = error_mv

* Measure the equaliser's reference against the pad
let input_high = v(pad_high)
let input_low = v(pad_low)
let output_high = v(vref_eq_high)
let output_low = v(vref_eq_low)
.include bench/vref_measure.inc
let eq_settle_ns = settle_ns
let eq_ripple_mv = ripple_mv
let eq_error_mv = error_mv

* Report the worse reference
let vref_settle_ns = clock_settle_ns
if eq_settle_ns > clock_settle_ns
  let vref_settle_ns = eq_settle_ns
end
let vref_ripple_mv = clock_ripple_mv
if eq_ripple_mv > clock_ripple_mv
  let vref_ripple_mv = eq_ripple_mv
end
print vref_settle_ns vref_ripple_mv clock_settle_ns clock_ripple_mv clock_error_mv eq_settle_ns eq_ripple_mv eq_error_mv rx_term_ohm
.endc
.end
