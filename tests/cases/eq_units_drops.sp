Known drops for the equaliser unit spread measurement

.param first=0.16 last=0.14
Rload a 0 1k
Vload a 0 1

.control
set num_threads=1
op
let drops_direct = vector(15) * 0 + 0.15
let drops_peak = vector(15) * 0 + 0.15
let drops_direct[0] = 0.15
let drops_peak[0] = first
let drops_peak[14] = last
.include bench/eq_units_measure.inc
.endc
.end
