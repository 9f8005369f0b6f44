OTTRA equaliser AC response at every code

* Cells around the equaliser, for configurations that list rx_eq alone
.include build/netlist/rx_term.spice
.include build/netlist/rx_vref.spice
.include build/netlist/rx_bias.spice

* Supplies and code levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* One code: the data pad at its mean behind the driver's 50 ohm, a quiet clock pad for the
* reference, bias from a bench PMOS mirror through rx_bias, and the slicers' and wire load
.subckt ctle_case hi t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
Vdata data_source 0 dc {0.5*vdd} ac 1
Rdata data_source pad 50
Xterm pad vdd vss rx_term
Vclock clock_source 0 {0.5*vdd}
Rclock clock_source clock 50
Xterm_clock clock vdd vss rx_term
Xvref clock vref vref_eq vdd vss rx_vref
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref hi iref_eq iref_clk vdd vss rx_bias
Xclock_input iref_clk iref_clk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
Xeq pad vref_eq t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 iref_eq outp outn vdd vdd vss rx_eq
Xslp outp vss cparasitic C=20f
Xwp outp vss cparasitic C=10f
Xsln outn vss cparasitic C=20f
Xwn outn vss cparasitic C=10f
.ends ctle_case

* Every code
X0 hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp0 outn0 vdd vss ctle_case
X1 hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi outp1 outn1 vdd vss ctle_case
X2 hi lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi outp2 outn2 vdd vss ctle_case
X3 hi lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi outp3 outn3 vdd vss ctle_case
X4 hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi outp4 outn4 vdd vss ctle_case
X5 hi lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi outp5 outn5 vdd vss ctle_case
X6 hi lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi outp6 outn6 vdd vss ctle_case
X7 hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi outp7 outn7 vdd vss ctle_case
X8 hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi outp8 outn8 vdd vss ctle_case
X9 hi lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi outp9 outn9 vdd vss ctle_case
X10 hi lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi outp10 outn10 vdd vss ctle_case
X11 hi lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi outp11 outn11 vdd vss ctle_case
X12 hi lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi outp12 outn12 vdd vss ctle_case
X13 hi lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi outp13 outn13 vdd vss ctle_case
X14 hi lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp14 outn14 vdd vss ctle_case
X15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp15 outn15 vdd vss ctle_case

.control
set num_threads=1

* Find the output common mode and offset over all codes
op
let cm_low = 10
let cm_high = 0
let offset_high = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cm = (v(outp$n) + v(outn$n)) / 2
  let offset = (v(outp$n) - v(outn$n)) * 1000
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
end
let outcm = (v(outp0) + v(outn0)) / 2
echo outcm_v = $&outcm
echo outcm_min_v = $&cm_low
echo outcm_max_v = $&cm_high
echo offset_worst_mv = $&offset_high

* Take peaking as the differential gain at 1 GHz over that at 1 kHz, gain per volt at the driver
ac dec 20 1e3 10e9
let step_low = 100
let last = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gain$n = vdb(outp$n, outn$n)
  meas ac low$n find gain$n at=1e3
  meas ac high$n find gain$n at=1e9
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
echo peaking_min_step_db = $&step_low
.endc

.end
