OTTRA equaliser rejection of the termination rail and the core supply at codes 0 and 15

.include bench/eq_load.inc

* Shared ground and code levels
Vss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

* Rails and drivers, each given its AC in turn below
* The data and clock pads sit between the termination and a 50 ohm driver at vdd/2, so both move
* half a volt per volt of vddt.
Vt vddt 0 dc {vdd} ac 0
Vc vdd 0 dc {vdd} ac 0
Vd drive 0 dc {vdd/2} ac 0
Vk clock_drive 0 dc {vdd/2}

* One code: pads, termination, the reference block on the clock pad, bias and the slicers' load
.subckt supply_case t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 outp outn vddt vdd drive clock_drive vss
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
Xload outp outn vdd vss eq_load
.ends supply_case

* Codes 0 and 15
X0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp0 outn0 vddt vdd drive clock_drive vss supply_case
X15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi outp15 outn15 vddt vdd drive clock_drive vss supply_case

.control
set num_threads=1

* Start the operating point from gmin stepping, because plain Newton iterations
* never converge on this deck, and solve with KLU, which finds the same answer faster
option noopiter klu

* Keep each run's gains outside its own plot
let signal0 = 0
let signal15 = 0
let termination0 = 0
let termination15 = 0
let core0 = 0
let core15 = 0

* Sweep to 3 GHz with AC on the driver
alter vd acmag = 1
ac dec 20 1e3 3e9
let signal0 = db(v(outp0) - v(outn0))
let signal15 = db(v(outp15) - v(outn15))

* Move the AC to vddt
alter vd acmag = 0
alter vt acmag = 1
ac dec 20 1e3 3e9
let termination0 = db(v(outp0) - v(outn0))
let termination15 = db(v(outp15) - v(outn15))

* Move the AC to vdd
alter vt acmag = 0
alter vc acmag = 1
ac dec 20 1e3 3e9
let core0 = db(v(outp0) - v(outn0))
let core15 = db(v(outp15) - v(outn15))

* Compare rail and signal gain at every frequency, both per volt at the source
let worst = 100
foreach n 0 15
  let margin_termination = vecmin(signal$n - termination$n)
  let margin_core = vecmin(signal$n - core$n)
  let termination_high = vecmax(termination$n)
  let core_high = vecmax(core$n)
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
