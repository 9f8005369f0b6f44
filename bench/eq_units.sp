OTTRA equaliser DAC unit currents

.include bench/eq_load.inc

* Supplies and code levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* One equaliser at a code, data and reference at the pad's mean, bias through rx_bias
.subckt units_case t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 outp outn hi vdd vss
Vdata data_source 0 {0.75*vdd}
Rdata data_source pad 50
Vref vref_source 0 {0.75*vdd}
Rref vref_source vref 2k
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref hi iref_eq iref_clk vdd vss rx_bias
Xclock_input iref_clk iref_clk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
Xeq pad vref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 iref_eq outp outn vdd vdd vss rx_eq
Xload outp outn vdd vss eq_load
.ends units_case

* Code 0 steers every unit into its direct pair, code 15 into its high-pass pair
Xdirect lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp0 outn0 hi vdd vss units_case
Xpeak hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp15 outn15 hi vdd vss units_case

.control
set num_threads=1

* Start the operating point from gmin stepping, because plain Newton iterations
* never converge on this deck
option noopiter
op

* Collect each unit's drop across its two degeneration resistors
foreach path direct peak
  set case = x$path
  let drops_$path = vector(15) * 0
  let k = 0
  while k < 15
    set unit = $&k
    let drops_{$path}[k] = v({$case}.xeq.source_{$path}_in_{$unit}) + v({$case}.xeq.source_{$path}_ref_{$unit}) - 2 * v({$case}.xeq.tail_{$path}_{$unit})
    let k = k + 1
  end
end
.include bench/eq_units_measure.inc
.endc
.end
