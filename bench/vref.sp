vref filter settling and ripple

.param period=1n tedge=30p tstop=120n

* Feed the supplies
Vvddt vddt 0 {vdd}
Vvss vss 0 0

* Drive one pad for each start, 50 ohm source
Vclk clk 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period})
Xsource_high clk pad_high vss rppd w=4u l=5.9u m=8 b=0
Xsource_low clk pad_low vss rppd w=4u l=5.9u m=8 b=0

* Load the pads with pad and ESD
Xpad_high pad_high vss cparasitic c=200f
Xpad_low pad_low vss cparasitic c=200f

* Terminate and filter
Xterm_high pad_high vddt rx_term
Xterm_low pad_low vddt rx_term
Xvref_high pad_high vref_high vddt vss rx_vref
Xvref_low pad_low vref_low vddt vss rx_vref

* Probe the termination at the current of a 0
Xterm_probe probe vddt rx_term
Iprobe probe 0 dc 12m

* Start one filter at each rail
.ic v(vref_high)={vdd} v(xvref_high.mid1)={vdd} v(xvref_high.mid2)={vdd} v(vref_low)=0 v(xvref_low.mid1)=0 v(xvref_low.mid2)=0

.control
set num_threads=1
tran 2p 120n 0 5p

* Measure final values and ripple over the last cycles
meas tran final_high avg v(vref_high) from=110n to=120n
meas tran final_low avg v(vref_low) from=110n to=120n
meas tran pad_mean_high avg v(pad_high) from=110n to=120n
meas tran pad_mean_low avg v(pad_low) from=110n to=120n
meas tran ripple_high pp v(vref_high) from=116n to=120n
meas tran ripple_low pp v(vref_low) from=116n to=120n

meas tran probe_voltage find v(probe) at=1n
let rx_term_ohm = (v(vddt)[0] - probe_voltage) / 12m

* Find the last moment outside 2 mV of the final value
let outside_high = abs(v(vref_high) - final_high) gt 2m
let outside_low = abs(v(vref_low) - final_low) gt 2m
let settle_high = vecmax(time * outside_high)
let settle_low = vecmax(time * outside_low)
let settle_high_ns = 1e9 * settle_high
let settle_low_ns = 1e9 * settle_low

* Report the worse start
let vref_settle_ns = 1e9 * max(settle_high, settle_low)
let vref_ripple_mv = 1e3 * max(ripple_high, ripple_low)
let error_high = 1e3 * (final_high - pad_mean_high)
let error_low = 1e3 * (final_low - pad_mean_low)
let vref_error_mv = error_high
if abs(error_low) > abs(error_high)
  let vref_error_mv = error_low
end
print vref_settle_ns vref_ripple_mv vref_error_mv settle_high_ns settle_low_ns error_high error_low rx_term_ohm
.endc
.end
