Transmit lane pattern run

.include spice/tx_ser8.spice
.include spice/tx_lane.spice

* supplies
vsup vdd 0 {vdd}
vterm vddt 0 {vdd}

* clocks, all rising together at 1 ns
vck250 ck250_source 0 pwl(0 0 0.03n {vdd} 2.0n {vdd} 2.03n 0 4n 0) r=0 td=0.985n
rck250 ck250_source ck250 100
vck250b ck250b_source 0 pwl(0 {vdd} 0.03n 0 2.0n 0 2.03n {vdd} 4n {vdd}) r=0 td=0.985n
rck250b ck250b_source ck250b 100
vck500 ck500_source 0 pwl(0 0 0.03n {vdd} 1.0n {vdd} 1.03n 0 2n 0) r=0 td=0.985n
rck500 ck500_source ck500 100
vck500b ck500b_source 0 pwl(0 {vdd} 0.03n 0 1.0n 0 1.03n {vdd} 2n {vdd}) r=0 td=0.985n
rck500b ck500b_source ck500b 100
vck1g ck1g_source 0 pwl(0 0 0.03n {vdd} 0.5n {vdd} 0.53n 0 1n 0) r=0 td=0.985n
rck1g ck1g_source ck1g 100
vck1gb ck1gb_source 0 pwl(0 {vdd} 0.03n 0 0.5n 0 0.53n {vdd} 1n {vdd}) r=0 td=0.985n
rck1gb ck1gb_source ck1gb 100

* words 0x96, 0x3C, 0xA5, 0x0F, launched 150 ps after each ck250 rising edge
vd0 d0_source 0 pwl(0 0 5.135n 0 5.165n 0 9.135n 0 9.165n {vdd} 13.135n {vdd} 13.165n {vdd})
rd0 d0_source d0 100
vd1 d1_source 0 pwl(0 {vdd} 5.135n {vdd} 5.165n 0 9.135n 0 9.165n 0 13.135n 0 13.165n {vdd})
rd1 d1_source d1 100
vd2 d2_source 0 pwl(0 {vdd} 5.135n {vdd} 5.165n {vdd} 9.135n {vdd} 9.165n {vdd} 13.135n {vdd} 13.165n {vdd})
rd2 d2_source d2 100
vd3 d3_source 0 pwl(0 0 5.135n 0 5.165n {vdd} 9.135n {vdd} 9.165n 0 13.135n 0 13.165n {vdd})
rd3 d3_source d3 100
vd4 d4_source 0 pwl(0 {vdd} 5.135n {vdd} 5.165n {vdd} 9.135n {vdd} 9.165n 0 13.135n 0 13.165n 0)
rd4 d4_source d4 100
vd5 d5_source 0 pwl(0 0 5.135n 0 5.165n {vdd} 9.135n {vdd} 9.165n {vdd} 13.135n {vdd} 13.165n 0)
rd5 d5_source d5 100
vd6 d6_source 0 pwl(0 0 5.135n 0 5.165n 0 9.135n 0 9.165n 0 13.135n 0 13.165n 0)
rd6 d6_source d6 100
vd7 d7_source 0 pwl(0 {vdd} 5.135n {vdd} 5.165n 0 9.135n 0 9.165n {vdd} 13.135n {vdd} 13.165n 0)
rd7 d7_source d7 100

* enable
ven en_source 0 {vdd}
ren en_source en 100

* lane
xlane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb en pad_data pad_clk vdd 0 tx_lane

* pad loads and terminations
cpad_data pad_data 0 200f
rterm_data pad_data vddt 50
cpad_clk pad_clk 0 200f
rterm_clk pad_clk vddt 50

* Steps of up to 7 ps move the pad edges by 0.12 ps at most against 2 ps
.tran 2p 22n 0 7p

* supply and termination energy over the 32 bits from 4.5 ns
.meas tran supply_charge integ i(vsup) from=4.5n to=20.5n
.meas tran tx_energy_pj param='-supply_charge*vdd/32*1e12'
.meas tran termination_charge integ i(vterm) from=4.5n to=20.5n
.meas tran termination_energy_pj param='-termination_charge*vdd/32*1e12'

* latency of word 1 from its ck250 edge at 5 ns, serialiser output and pad
.meas tran serialiser_edge when v(xlane.data)='vdd/2' fall=1 td=8.3n
.meas tran serialiser_latency_ps param='(serialiser_edge-5n)*1e12'
.meas tran pad_edge when v(pad_data)='0.75*vdd' fall=1 td=8.3n
.meas tran lane_latency_ps param='(pad_edge-5n)*1e12'

* forwarded clock duty and its skew to the data at the pads
.meas tran clock_rise when v(pad_clk)='0.75*vdd' rise=1 td=4.6n
.meas tran clock_fall when v(pad_clk)='0.75*vdd' fall=1 td=4.6n
.meas tran clock_next when v(pad_clk)='0.75*vdd' rise=2 td=4.6n
.meas tran clock_duty_error_ps param='((clock_fall-clock_rise)-(clock_next-clock_fall))/2*1e12'
.meas tran data_edge when v(pad_data)='0.75*vdd' cross=1 td=4.6n
.meas tran clock_skew_ps param='(data_edge-clock_rise)*1e12'

.control
set num_threads=1
run
linearize v(pad_data) v(pad_clk) v(vdd)
let threshold = 0.75*v(vdd)[0]
let step = time[1]-time[0]

* find the forwarded clock edge that starts the first word
let points = length(time)
let n = floor(4.3e-9/step)
while v(pad_clk)[n] gt threshold and n lt points-1
  let n = n+1
end
while v(pad_clk)[n] lt threshold and n lt points-1
  let n = n+1
end
let clock_edge = time[n]
print clock_edge

* refuse a run that ends before the last bit, because a read past the end gives no error
let last_index = floor((clock_edge+250e-12+31*500e-12)/step+0.5)
if last_index gt points-1
  echo tx_lane: the run ended before the last bit was read
  quit 1
end

* sample each bit half a UI after its clock edge
compose expected values 0 1 1 0 1 0 0 1 0 0 1 1 1 1 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0 0 0 0
let tx_errors = 0
let k = 0
while k lt 32
  let index = floor((clock_edge+250e-12+k*500e-12)/step+0.5)
  let received = v(pad_data)[index] gt threshold
  if received ne expected[k]
    let tx_errors = tx_errors+1
  end
  let k = k+1
end
let tx_bits = k
print tx_errors
print tx_bits

* stop here, so batch mode does not run the transient again
quit
.endc

.end
