OTTRA equaliser AC response at every code

* Cells around the equaliser, for configurations that list rx_eq alone
.include build/netlist/rx_term.spice
.include build/netlist/rx_vref.spice
.include build/netlist/rx_bias.spice
.include bench/eq_load.inc

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh hi 0 {vdd}

* Code pins, raised one by one in the sweep below
Vt14 t14 0 0
Vt13 t13 0 0
Vt12 t12 0 0
Vt11 t11 0 0
Vt10 t10 0 0
Vt9 t9 0 0
Vt8 t8 0 0
Vt7 t7 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Data pad at its mean behind the driver's 50 ohm
Vdata data_source 0 dc {0.5*vdd} ac 1
Rdata data_source pad 50
Xterm pad vdd vss rx_term

* Quiet clock pad for the reference
Vclock clock_source 0 {0.5*vdd}
Rclock clock_source clock 50
Xterm_clock clock vdd vss rx_term
Xvref clock vref vref_eq vdd vss rx_vref

* Bias from a bench PMOS mirror through rx_bias
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref hi iref_eq iref_clk vdd vss rx_bias
Xclock_input iref_clk iref_clk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2

* Equaliser on the lane's slicers
Xeq pad vref_eq t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 iref_eq outp outn vdd vdd vss rx_eq
Xload outp outn vdd vss eq_load

.control
set num_threads=1

* Start the operating point from gmin stepping, because plain Newton iterations
* never converge on this deck and cost half of each point
option noopiter

* One equaliser stepped through the codes, because sixteen copies took most of
* the run just to expand the netlist
let level = @vhigh[dc]
let cm_low = 10
let cm_high = 0
let offset_high = 0
let step_low = 100
let last = 0
let outcm = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * Raise the next code pin
  if $n > 0
    let pin = $n - 1
    alter vt$&pin dc = $&level
  end

  * Read the output common mode and offset
  op
  let cm = (v(outp) + v(outn)) / 2
  let offset = (v(outp) - v(outn)) * 1000
  echo offset_code{$n}_mv = $&offset
  if abs(offset) > offset_high
    let offset_high = abs(offset)
  end
  if cm < cm_low
    let cm_low = cm
  end
  if cm > cm_high
    let cm_high = cm
  end
  if $n = 0
    let outcm = cm
  end

  * Take peaking as the differential gain at 1 GHz over that at 1 kHz, gain per volt at the driver
  ac dec 1 1e3 1e10
  let gain = vdb(outp, outn)
  meas ac low$n find gain at=1e3
  meas ac high$n find gain at=1e9
  let dc = low$n
  let hf = high$n
  let peak = hf - dc
  echo peaking_code{$n}_db = $&peak
  echo dc_gain_code{$n}_db = $&dc
  echo gain_1ghz_code{$n}_db = $&hf
  if $n > 0
    let rise = peak - last
    if rise < step_low
      let step_low = rise
    end
  end
  let last = peak
end

echo outcm_v = $&outcm
echo outcm_min_v = $&cm_low
echo outcm_max_v = $&cm_high
echo offset_worst_mv = $&offset_high
echo peaking_min_step_db = $&step_low
.endc

.end
