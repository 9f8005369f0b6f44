clock receiver wake, enable at four phases and a 20 ns clock stop

.param period=1n tedge=30p

* Feed the supplies
Vvdd vdd 0 {vdd}
Vvddt vddt 0 {vdd}
Vvss vss 0 0

* Drive the forwarded clock, held at 1 from 18.4 ns to 38.4 ns
Vclk clk_run 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period})
Vhold hold 0 pwl(0 0 18.4n 0 18.43n {vdd} 38.4n {vdd} 38.43n 0)
Bclk clk 0 v = max(v(clk_run), v(hold))
Xsource clk pad vss rppd w=4u l=5.9u m=8 b=0
Xpad pad vss cparasitic c=200f

* Terminate and filter
Xterm pad vddt vss rx_term
Xvref pad vref vref_eq vddt vss rx_vref

* Build a receiver with its enable gate and next stage
.subckt receiver pad vref en_in ck vdd vss
Xen_p en en_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen_n en en_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xrx pad vref en ck vdd vss rx_clkrx
Xload_p load ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xload_n load ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xwire ck vss cparasitic c=10f
Xload_wire load vss cparasitic c=5f
.ends

* Enable four receivers at four phases of the clock, through an inverting gate
Ven1 en_in1 0 pwl(0 {vdd} 3.19n {vdd} 3.24n 0 15.3n 0 15.35n {vdd} 73.39n {vdd} 73.44n 0)
Ven2 en_in2 0 pwl(0 {vdd} 3.45n {vdd} 3.5n 0 15.55n 0 15.6n {vdd} 73.65n {vdd} 73.7n 0)
Ven3 en_in3 0 pwl(0 {vdd} 3.69n {vdd} 3.74n 0 15.8n 0 15.85n {vdd} 73.89n {vdd} 73.94n 0)
Ven4 en_in4 0 pwl(0 {vdd} 3.95n {vdd} 4n 0 16.05n 0 16.1n {vdd} 74.15n {vdd} 74.2n 0)
Xrx1 pad vref en_in1 ck1 vdd vss receiver
Xrx2 pad vref en_in2 ck2 vdd vss receiver
Xrx3 pad vref en_in3 ck3 vdd vss receiver
Xrx4 pad vref en_in4 ck4 vdd vss receiver

* Leave one receiver enabled across the stop, which the wake sequence avoids
Ven5 en_in5 0 pwl(0 {vdd} 0.95n {vdd} 1n 0)
Xrx5 pad vref en_in5 ck5 vdd vss receiver

* Start the filter at the mid level
.ic v(vref)={0.75*vdd} v(xvref.mid1)={0.75*vdd} v(xvref.mid2)={0.75*vdd}

.control
set num_threads=1
tran 2p 85n 0 8p
let half = 0.5 * v(vdd)[0]
let mid = 0.75 * v(vdd)[0]
let last = length(time) - 1
let before = last - 1
let times = time[1,$&last]

* Find the pad's rising edges at the mid level
let pad_high = v(pad) gt mid
let pad_rises = pad_high[1,$&last] gt pad_high[0,$&before]

* Count each enable episode, the second after the clock has resumed
let episode_start = vector(2)
let episode_end = vector(2)

let lost_cycles = vector(6)
let min_pulse_ps = vector(6)
let clkrx_off_peak_mv = 0
let clkrx_edges = 0
foreach n 1 2 3 4 5
  echo receiver $n
  let episode_start[0] = 3.1n
  let episode_end[0] = 15.2n
  let episode_start[1] = 73.3n
  let episode_end[1] = 84.5n
  let episodes = 2
  if $n gt 4
    let episode_start[0] = 1n
    let episode_end[0] = 84.5n
    let episodes = 1
  end
  let lost_cycles[$n] = 0
  let min_pulse_ps[$n] = 1e6
  let ck_high = v(ck$n) gt half
  let ck_rises = ck_high[1,$&last] gt ck_high[0,$&before]
  let ck_falls = ck_high[0,$&before] gt ck_high[1,$&last]
  let count = mean(ck_rises) * length(ck_rises)
  let fall_count = mean(ck_falls) * length(ck_falls)
  let clkrx_edges = clkrx_edges + count

  * Time every complete high and low pulse
  let rise_index = 1
  while rise_index le min(count, fall_count)
    meas tran rise_time when v(ck$n)=$&half rise=$&rise_index
    meas tran fall_time when v(ck$n)=$&half fall=$&rise_index
    let high_ps = 1e12 * (fall_time - rise_time)
    if high_ps lt min_pulse_ps[$n]
      let min_pulse_ps[$n] = high_ps
    end
    if rise_index gt 1
      let low_ps = 1e12 * (rise_time - previous_fall)
      if low_ps lt min_pulse_ps[$n]
        let min_pulse_ps[$n] = low_ps
      end
    end
    let previous_fall = fall_time
    let rise_index = rise_index + 1
  end

  * Compare output and input cycles in each episode
  let episode = 0
  while episode lt episodes
    let t_start = episode_start[episode]
    let t_end = episode_end[episode]
    meas tran first_rise when v(ck$n)=$&half rise=1 td=$&t_start
    let pad_window = (times lt first_rise) * (times gt first_rise - 1n)
    let pad_edge = vecmax(times * pad_rises * pad_window)
    let delay = first_rise - pad_edge
    let out_window = (times gt first_rise - 0.5n) * (times le t_end)
    let in_window = (times gt pad_edge - 0.5n) * (times le t_end - delay)
    let out_count = mean(ck_rises * out_window) * length(times)
    let in_count = mean(pad_rises * in_window) * length(times)
    let lost = in_count - out_count
    echo episode $&episode delay $&delay in $&in_count out $&out_count
    if abs(lost) gt lost_cycles[$n]
      let lost_cycles[$n] = abs(lost)
    end
    let episode = episode + 1
  end

  * Check the output is held low while disabled
  if $n lt 5
    meas tran off_peak max v(ck$n) from=19n to=73n
    if off_peak * 1e3 gt clkrx_off_peak_mv
      let clkrx_off_peak_mv = off_peak * 1e3
    end
  end
end

* Report the worst enable phase, and the receiver left on
let clkrx_lost_cycles = vecmax(lost_cycles[1,4])
let clkrx_min_pulse_ps = vecmin(min_pulse_ps[1,4])
let clkrx_resume_lost_cycles = lost_cycles[5]
let clkrx_resume_min_pulse_ps = min_pulse_ps[5]

* Measure the reference error when the second enable rises
meas tran vref_at_enable find v(vref) at=73.3n
meas tran pad_mean avg v(pad) from=75n to=85n
let clkrx_wake_vref_error_mv = 1e3 * (vref_at_enable - pad_mean)
print clkrx_lost_cycles clkrx_min_pulse_ps clkrx_off_peak_mv clkrx_edges clkrx_wake_vref_error_mv
print clkrx_resume_lost_cycles clkrx_resume_min_pulse_ps
.endc
.end
