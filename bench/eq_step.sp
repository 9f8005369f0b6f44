OTTRA equaliser PRBS7 response and idle current at codes 0, 8 and 15

.include bench/eq_load.inc

* Supplies and static controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* Drop the enable at 66 ns for the idle check, and raise it again at 150 ns
Ven en_source 0 PWL(0 {vdd} 66.0n {vdd} 66.1n 0 150n 0 150.1n {vdd})
Ren en_source en 1k

* PRBS7 at 2 Gb/s with 50 ps edges
Vpattern pattern 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})

* One code: driver, line, termination, reference, bias and the slicers' load
* The line is a 50 ohm driver into shunt RC branches fitted to 6 dB at 1 GHz
* (3.6 dB at 500 MHz, 1.2 dB at 100 MHz), in place of the channel model.
* The reference sits at the pad's mean behind 2 kohm, and the bias comes from a bench PMOS mirror.
.subckt eq_case pattern en t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 outp outn pad vdd_cell vdd vss
Rdriver pattern pad 50
Cline pad 0 9.3p
Rskin pad skin 284
Cskin skin 0 36.4p
Rdielectric pad dielectric 111
Cdielectric dielectric 0 6.25p
Xterm pad vdd vss rx_term
Vref vref_source 0 {0.75*vdd}
Rref vref_source vref 2k
Xcrefh vdd vref cap_cmim w=25u l=25u m=1
Xcrefl vref vss cap_cmim w=25u l=25u m=1
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource iref_bench mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref iref_bench iref 0
Xbias iref en iref_eq iref_clk vdd_cell vss rx_bias
Xclock_input iref_clk iref_clk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
Xeq pad vref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 iref_eq outp outn vdd_cell vdd_cell vss rx_eq
Xload outp outn vdd vss eq_load
.ends eq_case

* Codes 0, 8 and 15, each on its own cell supply
Vcell0 vdd_cell0 0 {vdd}
X0 pattern en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp0 outn0 pad0 vdd_cell0 vdd vss eq_case
Vcell8 vdd_cell8 0 {vdd}
X8 pattern en lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi outp8 outn8 pad8 vdd_cell8 vdd vss eq_case
Vcell15 vdd_cell15 0 {vdd}
X15 pattern en hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp15 outn15 pad15 vdd_cell15 vdd vss eq_case

.control
set num_threads=1

* Start the operating point from gmin stepping, because plain Newton iterations
* never converge on this deck, and solve with KLU, which finds the same answer faster
option noopiter klu

* Let the step grow to 100 ps between edges and in idle, which the rows do not feel.
* The eye is still read on the 25 ps grid.
tran 25p 200n 0 100p

* Check the line levels
meas tran pad_high max v(pad0) from=5n to=60n
meas tran pad_low min v(pad0) from=5n to=60n
echo pad_high_v = $&pad_high
echo pad_low_v = $&pad_low

* Measure the common mode and the supply current while running
let cm_low = 10
let cm_high = 0
foreach n 0 8 15
  let common$n = (v(outp$n) + v(outn$n)) / 2
  meas tran cm$n avg common$n from=5n to=64n
  meas tran run$n avg i(Vcell$n) from=5n to=64n
  let cm = cm$n
  let run = -run$n * 1e6
  echo outcm_code{$n}_v = $&cm
  echo supply_code{$n}_ua = $&run
  if cm < cm_low
    let cm_low = cm
  end
  if cm > cm_high
    let cm_high = cm
  end
end
echo outcm_min_v = $&cm_low
echo outcm_max_v = $&cm_high

* Measure the idle current of each cell and of its reference input once settled
let worst_idle = 0
foreach n 0 8 15
  meas tran idle$n avg i(Vcell$n) from=140n to=150n
  meas tran idleref$n avg i(v.x{$n}.viref) from=140n to=150n
  let idle = abs(idle$n) * 1e6
  let idleref = abs(idleref$n) * 1e6
  echo idle_supply_code{$n}_ua = $&idle
  echo idle_iref_code{$n}_ua = $&idleref
  if idle > worst_idle
    let worst_idle = idle
  end
  if idleref > worst_idle
    let worst_idle = idleref
  end
end
echo idle_current_ua = $&worst_idle

* Time the wake from the enable edge to the common mode within 10 mV of its final value
let worst_wake = 0
foreach n 0 8 15
  meas tran final$n avg common$n from=190n to=200n
  let threshold = final$n + 0.01
  meas tran wake$n when common$n=$&threshold fall=last
  let wake = (wake$n - 150.1e-9) * 1e9
  echo wake_code{$n}_ns = $&wake
  if wake > worst_wake
    let worst_wake = wake
  end
end
echo wake_ns = $&worst_wake

* Resample on the 25 ps grid, 20 points a bit
linearize

* Mark the first point of each bit from 16 to 123, and read the bit sent at its middle
let first = 320
let last = 2479
let point = vector(last - first + 1)
let bit_start = (point - 20 * floor(point / 20)) eq 0

* Search 1.5 UI of sampling phase for the widest vertical opening
let best_code = -1
let best_eye = -10
foreach n 0 8 15
  let diff = v(outp$n) - v(outn$n)
  let sent = v(pattern)
  let mid_low = first + 10
  let mid_high = last + 10
  let one = sent[$&mid_low, $&mid_high] gt 0.5
  let one_mask = bit_start * one
  let zero_mask = bit_start * (1 - one)
  let best = -10
  let best_phase = 0
  let best_open = 0
  let phase = 0
  while phase < 30
    let low = first + phase
    let high = last + phase
    let window = diff[$&low, $&high]
    let one_low = vecmin(window + 10 * (1 - one_mask))
    let one_high = vecmax(window - 10 * (1 - one_mask))
    let zero_high = vecmax(window - 10 * (1 - zero_mask))
    let zero_low = vecmin(window + 10 * (1 - zero_mask))
    let height = one_low - zero_high
    if height > best
      let best = height
      let best_phase = phase
      let best_open = height / (one_high - zero_low)
    end
    let phase = phase + 1
  end
  if best > best_eye
    let best_eye = best
    let best_code = $n
  end
  let phase_ps = best_phase * 25
  let best = best * 1000
  echo eye_height_code{$n}_mv = $&best
  echo eye_phase_code{$n}_ps = $&phase_ps
  echo eye_open_code{$n} = $&best_open
end
let best_eye = best_eye * 1000
echo eye_best_code = $&best_code
echo eye_best_mv = $&best_eye
.endc

.end
