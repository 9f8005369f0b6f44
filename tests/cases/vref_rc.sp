Reference measurement on RC filters of known time constant

.param tau_high=5n tau_low=5n ripple=0 leak=1e12

* Pad at 0.6 V with an optional 1 GHz ripple, one RC filter started at each rail
Vpad pad_high 0 sin(0.6 {ripple} 1e9)
Vpad_low pad_low 0 sin(0.6 {ripple} 1e9)
Rhigh pad_high vref_high 1k
Chigh vref_high 0 {tau_high/1k}
Rleak_high vref_high 0 {leak}
Rlow pad_low vref_low 1k
Clow vref_low 0 {tau_low/1k}
Rleak_low vref_low 0 {leak}
.ic v(vref_high)=1.2 v(vref_low)=0

.control
set num_threads=1
tran 2p 80n 0 5p uic
linearize
let input_high = v(pad_high)
let input_low = v(pad_low)
let output_high = v(vref_high)
let output_low = v(vref_low)
.include bench/vref_measure.inc
echo settle_ns = $&settle_ns
echo ripple_mv = $&ripple_mv
echo error_mv = $&error_mv
.endc

.end
