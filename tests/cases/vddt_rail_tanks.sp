Rail impedance measurement on two tanks of known peaks

.param r_low=80m r_high=40m

* Drive a one-ampere test current into two parallel tanks in series, 100 MHz and 1 GHz
Itest 0 die dc 0 ac 1
Rlow die mid {r_low}
Llow die mid 15.92p
Clow die mid 159.2n
Rhigh mid 0 {r_high}
Lhigh mid 0 1.592p
Chigh mid 0 15.92n

.ac dec 200 1meg 3g

.control
set num_threads=1
run
let rail_response = v(die)
.include bench/vddt_rail_measure.inc
echo vddt_rail_peak_mohm = $&vddt_rail_peak_mohm
echo vddt_rail_peak_mhz = $&vddt_rail_peak_mhz
echo vddt_rail_1g_mohm = $&vddt_rail_1g_mohm
quit
.endc

.end
