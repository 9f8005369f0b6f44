OTTRA equaliser rejection of the termination rail and the core supply at codes 0 and 15

* Shared ground and code levels
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* One case on its own rails, so that one AC source drives it: the driver, vddt or vdd.
* The data and clock pads sit between the termination and a 50 ohm driver at vdd/2, so both move
* half a volt per volt of vddt. The reference comes from the reference block on the clock pad.
.subckt supply_case t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 outp outn vss signal=0 rail=0 core=0
Vt vddt 0 dc {vdd} ac {rail}
Vc vdd 0 dc {vdd} ac {core}
Vd drive 0 dc {vdd/2} ac {signal}
Vk clock_drive 0 dc {vdd/2}
Rd drive pad 50
Xterm pad vddt vss rx_term
Rk clock_drive clock 50
Xterm_clock clock vddt vss rx_term
Xvref clock vref vref_eq vddt vss rx_vref
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref vdd iref_eq iref_clk vdd vss rx_bias
Xclock_input iref_clk iref_clk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
Xeq pad vref_eq t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 iref_eq outp outn vdd vddt vss rx_eq
Xslp outp vss cparasitic C=20f
Xwp outp vss cparasitic C=10f
Xsln outn vss cparasitic C=20f
Xwn outn vss cparasitic C=10f
.ends supply_case

* Codes 0 and 15, AC on the driver, on vddt and on vdd
Xsignal0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp_signal0 outn_signal0 vss supply_case signal=1
Xvddt0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp_vddt0 outn_vddt0 vss supply_case rail=1
Xvdd0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp_vdd0 outn_vdd0 vss supply_case core=1
Xsignal15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp_signal15 outn_signal15 vss supply_case signal=1
Xvddt15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp_vddt15 outn_vddt15 vss supply_case rail=1
Xvdd15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp_vdd15 outn_vdd15 vss supply_case core=1

.control
set num_threads=1

* Sweep to 3 GHz
ac dec 20 1e3 3e9

* Compare rail and signal gain at every frequency, both per volt at the source
let worst = 100
foreach n 0 15
  let signal = db(v(outp_signal$n) - v(outn_signal$n))
  let termination = db(v(outp_vddt$n) - v(outn_vddt$n))
  let core = db(v(outp_vdd$n) - v(outn_vdd$n))
  let margin_termination = vecmin(signal - termination)
  let margin_core = vecmin(signal - core)
  let termination_high = vecmax(termination)
  let core_high = vecmax(core)
  echo vddt_gain_code{$n}_db = $&termination_high
  echo vdd_gain_code{$n}_db = $&core_high
  echo vddt_rejection_code{$n}_db = $&margin_termination
  echo vdd_rejection_code{$n}_db = $&margin_core
  if margin_termination < worst
    let worst = margin_termination
  end
  if margin_core < worst
    let worst = margin_core
  end
end
echo supply_rejection_db = $&worst
.endc

.end
