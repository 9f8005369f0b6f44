OTTRA equaliser rejection of the termination rail and the core supply at codes 0 and 15

* Shared ground
Vss vss 0 0

* Each instance has its own rails, so one AC source drives each case.
* The pad and the clock pad sit between the termination and a 50 ohm driver at vdd/2, so both move
* half a volt per volt of vddt. The reference comes from the reference block on the clock pad.

* Code 0, AC on the driver
Vt_signal0 vddt_signal0 0 dc {vdd} ac 0
Vc_signal0 vdd_signal0 0 dc {vdd} ac 0
Vd_signal0 drive_signal0 0 dc {vdd/2} ac 1
Vk_signal0 clock_drive_signal0 0 dc {vdd/2}
Rd_signal0 drive_signal0 pad_signal0 50
Xterm_signal0 pad_signal0 vddt_signal0 rx_term
Rk_signal0 clock_drive_signal0 clock_signal0 50
Xtermk_signal0 clock_signal0 vddt_signal0 rx_term
Xvref_signal0 clock_signal0 vref_signal0 vddt_signal0 vss rx_vref
Iref_signal0 vdd_signal0 iref_signal0 50u
Xsignal0 pad_signal0 vref_signal0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_signal0 iref_signal0 outp_signal0 outn_signal0 vdd_signal0 vddt_signal0 vss rx_eq
Xslp_signal0 outp_signal0 vss cparasitic C=20f
Xwp_signal0 outp_signal0 vss cparasitic C=10f
Xsln_signal0 outn_signal0 vss cparasitic C=20f
Xwn_signal0 outn_signal0 vss cparasitic C=10f

* Code 0, AC on vddt
Vt_vddt0 vddt_vddt0 0 dc {vdd} ac 1
Vc_vddt0 vdd_vddt0 0 dc {vdd} ac 0
Vd_vddt0 drive_vddt0 0 dc {vdd/2} ac 0
Vk_vddt0 clock_drive_vddt0 0 dc {vdd/2}
Rd_vddt0 drive_vddt0 pad_vddt0 50
Xterm_vddt0 pad_vddt0 vddt_vddt0 rx_term
Rk_vddt0 clock_drive_vddt0 clock_vddt0 50
Xtermk_vddt0 clock_vddt0 vddt_vddt0 rx_term
Xvref_vddt0 clock_vddt0 vref_vddt0 vddt_vddt0 vss rx_vref
Iref_vddt0 vdd_vddt0 iref_vddt0 50u
Xvddt0 pad_vddt0 vref_vddt0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_vddt0 iref_vddt0 outp_vddt0 outn_vddt0 vdd_vddt0 vddt_vddt0 vss rx_eq
Xslp_vddt0 outp_vddt0 vss cparasitic C=20f
Xwp_vddt0 outp_vddt0 vss cparasitic C=10f
Xsln_vddt0 outn_vddt0 vss cparasitic C=20f
Xwn_vddt0 outn_vddt0 vss cparasitic C=10f

* Code 0, AC on vdd
Vt_vdd0 vddt_vdd0 0 dc {vdd} ac 0
Vc_vdd0 vdd_vdd0 0 dc {vdd} ac 1
Vd_vdd0 drive_vdd0 0 dc {vdd/2} ac 0
Vk_vdd0 clock_drive_vdd0 0 dc {vdd/2}
Rd_vdd0 drive_vdd0 pad_vdd0 50
Xterm_vdd0 pad_vdd0 vddt_vdd0 rx_term
Rk_vdd0 clock_drive_vdd0 clock_vdd0 50
Xtermk_vdd0 clock_vdd0 vddt_vdd0 rx_term
Xvref_vdd0 clock_vdd0 vref_vdd0 vddt_vdd0 vss rx_vref
Iref_vdd0 vdd_vdd0 iref_vdd0 50u
Xvdd0 pad_vdd0 vref_vdd0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_vdd0 iref_vdd0 outp_vdd0 outn_vdd0 vdd_vdd0 vddt_vdd0 vss rx_eq
Xslp_vdd0 outp_vdd0 vss cparasitic C=20f
Xwp_vdd0 outp_vdd0 vss cparasitic C=10f
Xsln_vdd0 outn_vdd0 vss cparasitic C=20f
Xwn_vdd0 outn_vdd0 vss cparasitic C=10f

* Code 15, AC on the driver
Vt_signal15 vddt_signal15 0 dc {vdd} ac 0
Vc_signal15 vdd_signal15 0 dc {vdd} ac 0
Vd_signal15 drive_signal15 0 dc {vdd/2} ac 1
Vk_signal15 clock_drive_signal15 0 dc {vdd/2}
Rd_signal15 drive_signal15 pad_signal15 50
Xterm_signal15 pad_signal15 vddt_signal15 rx_term
Rk_signal15 clock_drive_signal15 clock_signal15 50
Xtermk_signal15 clock_signal15 vddt_signal15 rx_term
Xvref_signal15 clock_signal15 vref_signal15 vddt_signal15 vss rx_vref
Iref_signal15 vdd_signal15 iref_signal15 50u
Xsignal15 pad_signal15 vref_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 vdd_signal15 iref_signal15 outp_signal15 outn_signal15 vdd_signal15 vddt_signal15 vss rx_eq
Xslp_signal15 outp_signal15 vss cparasitic C=20f
Xwp_signal15 outp_signal15 vss cparasitic C=10f
Xsln_signal15 outn_signal15 vss cparasitic C=20f
Xwn_signal15 outn_signal15 vss cparasitic C=10f

* Code 15, AC on vddt
Vt_vddt15 vddt_vddt15 0 dc {vdd} ac 1
Vc_vddt15 vdd_vddt15 0 dc {vdd} ac 0
Vd_vddt15 drive_vddt15 0 dc {vdd/2} ac 0
Vk_vddt15 clock_drive_vddt15 0 dc {vdd/2}
Rd_vddt15 drive_vddt15 pad_vddt15 50
Xterm_vddt15 pad_vddt15 vddt_vddt15 rx_term
Rk_vddt15 clock_drive_vddt15 clock_vddt15 50
Xtermk_vddt15 clock_vddt15 vddt_vddt15 rx_term
Xvref_vddt15 clock_vddt15 vref_vddt15 vddt_vddt15 vss rx_vref
Iref_vddt15 vdd_vddt15 iref_vddt15 50u
Xvddt15 pad_vddt15 vref_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 vdd_vddt15 iref_vddt15 outp_vddt15 outn_vddt15 vdd_vddt15 vddt_vddt15 vss rx_eq
Xslp_vddt15 outp_vddt15 vss cparasitic C=20f
Xwp_vddt15 outp_vddt15 vss cparasitic C=10f
Xsln_vddt15 outn_vddt15 vss cparasitic C=20f
Xwn_vddt15 outn_vddt15 vss cparasitic C=10f

* Code 15, AC on vdd
Vt_vdd15 vddt_vdd15 0 dc {vdd} ac 0
Vc_vdd15 vdd_vdd15 0 dc {vdd} ac 1
Vd_vdd15 drive_vdd15 0 dc {vdd/2} ac 0
Vk_vdd15 clock_drive_vdd15 0 dc {vdd/2}
Rd_vdd15 drive_vdd15 pad_vdd15 50
Xterm_vdd15 pad_vdd15 vddt_vdd15 rx_term
Rk_vdd15 clock_drive_vdd15 clock_vdd15 50
Xtermk_vdd15 clock_vdd15 vddt_vdd15 rx_term
Xvref_vdd15 clock_vdd15 vref_vdd15 vddt_vdd15 vss rx_vref
Iref_vdd15 vdd_vdd15 iref_vdd15 50u
Xvdd15 pad_vdd15 vref_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 vdd_vdd15 iref_vdd15 outp_vdd15 outn_vdd15 vdd_vdd15 vddt_vdd15 vss rx_eq
Xslp_vdd15 outp_vdd15 vss cparasitic C=20f
Xwp_vdd15 outp_vdd15 vss cparasitic C=10f
Xsln_vdd15 outn_vdd15 vss cparasitic C=20f
Xwn_vdd15 outn_vdd15 vss cparasitic C=10f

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
