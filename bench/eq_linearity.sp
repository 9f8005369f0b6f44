OTTRA equaliser single-bit response at full and half swing, codes 0, 8 and 15

.include bench/eq_load.inc

* Supplies and static controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0
Ven en_source 0 {vdd}
Ren en_source en 1k

* One 0 bit in an idle line of 1s, with 50 ps edges: the driver goes to 0, or to vdd/2 for half the swing
* The bit starts 0.5 ns after the operating point, because the line is already settled there.
Vfull full 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
Vhalf half 0 PWL(0 {vdd} 0.5n {vdd} 0.55n {vdd/2} 1n {vdd/2} 1.05n {vdd})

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

* Each code at both swings, each on its own cell supply
Vcell_full0 vdd_full0 0 {vdd}
Xfull0 full en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp_full0 outn_full0 pad_full0 vdd_full0 vdd vss eq_case
Vcell_half0 vdd_half0 0 {vdd}
Xhalf0 half en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp_half0 outn_half0 pad_half0 vdd_half0 vdd vss eq_case
Vcell_full8 vdd_full8 0 {vdd}
Xfull8 full en lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi outp_full8 outn_full8 pad_full8 vdd_full8 vdd vss eq_case
Vcell_half8 vdd_half8 0 {vdd}
Xhalf8 half en lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi outp_half8 outn_half8 pad_half8 vdd_half8 vdd vss eq_case
Vcell_full15 vdd_full15 0 {vdd}
Xfull15 full en hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp_full15 outn_full15 pad_full15 vdd_full15 vdd vss eq_case
Vcell_half15 vdd_half15 0 {vdd}
Xhalf15 half en hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp_half15 outn_half15 pad_half15 vdd_half15 vdd vss eq_case

.control
set num_threads=1

* Start the operating point from gmin stepping, because plain Newton iterations
* never converge on this deck, and solve with KLU, which finds the same answer faster
option noopiter klu

* Run 3.5 ns of response on steps of up to 15 ps, read on a 5 ps grid
tran 5p 4n 0 15p
linearize

* Compare the full-swing response with twice the half-swing one, each from its level before the bit
let worst = 0
foreach n 0 8 15
  let full = v(outp_full$n) - v(outn_full$n)
  let half = v(outp_half$n) - v(outn_half$n)
  meas tran base_full$n avg full from=0 to=0.5n
  meas tran base_half$n avg half from=0 to=0.5n
  let response_full = full - base_full$n
  let response_half = half - base_half$n
  let window = (time ge 0.5n) * (time le 4n)
  let peak_full = vecmax(abs(response_full) * window)
  let peak_half = vecmax(abs(response_half) * window)
  let error = 100 * vecmax(abs(response_full - 2 * response_half) * window) / peak_full
  let ratio = peak_full / peak_half
  let peak_full_mv = 1000 * peak_full
  let peak_half_mv = 1000 * peak_half
  echo response_full_code{$n}_mv = $&peak_full_mv
  echo response_half_code{$n}_mv = $&peak_half_mv
  echo response_ratio_code{$n} = $&ratio
  echo linearity_error_code{$n}_pct = $&error
  if error > worst
    let worst = error
  end
end
echo linearity_error_pct = $&worst
.endc

.end
