demux: dividers and 1:4 demultiplexer data window

.include spice/rx_dmx4.spice

* data change after the CKD rising edge, and the spacing of the four streams
.param tbase=0 tsep=250p

* supplies, dividers on their own source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdiv vdd_div 0 {vdd}

* 1 GHz data clock through two bench inverters
Vck ck_src vss pulse(0 {vdd} 0 30p 30p 470p 1n)
Xcp1 ck_pre ck_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xcn1 ck_pre ck_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xcp2 ckd ck_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xcn2 ckd ck_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* reset released at 0.2 ns
Vrst rst_src vss pwl(0 0 0.2n 0 0.25n {vdd})
Xrp1 rst_pre rst_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xrn1 rst_pre rst_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xrp2 rstb rst_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xrn2 rstb rst_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* dividers in series, the second on the falling edge of ck500
Xdiv1 ckd rstb ck500 ck500b vdd_div vss rx_div2
Xdiv2 ck500b rstb ck250 ck250b vdd_div vss rx_div2
Xw500 ck500 vss cparasitic C=15f
Xw250 ck250 vss cparasitic C=15f

* stream 0, PRBS7 from bit 0
Vs0 s0 vss pwl(0 0 6n 0 6.03n {vdd} 7n {vdd} 7.03n 0 12n 0 12.03n {vdd} 14n {vdd} 14.03n 0 18n 0 18.03n {vdd} 19n {vdd} 19.03n 0 20n 0 20.03n {vdd} 21n {vdd} 21.03n 0 24n 0 24.03n {vdd} 28n {vdd} 28.03n 0 30n 0 30.03n {vdd} 31n {vdd} 31.03n 0 34n 0 34.03n {vdd} 35n {vdd} 35.03n 0 36n 0 36.03n {vdd} 38n {vdd} 38.03n 0 40n 0 40.03n {vdd} 43n {vdd} 43.03n 0 44n 0 44.03n {vdd} 45n {vdd} 45.03n 0 46n 0 46.03n {vdd} 47n {vdd} 47.03n 0 49n 0 49.03n {vdd} 54n {vdd} 54.03n 0 55n 0 55.03n {vdd}) td={tbase + 0 * tsep}
Xs0p1 s0_pre s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs0n1 s0_pre s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xs0p2 d0 s0_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs0n2 d0 s0_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdm0 d0 ck500 ck250 q00 q01 q02 q03 vdd vss rx_dmx4
Xw00 q00 vss cparasitic C=10f
Xw01 q01 vss cparasitic C=10f
Xw02 q02 vss cparasitic C=10f
Xw03 q03 vss cparasitic C=10f

* stream 1, PRBS7 from bit 31, 1 tsep after stream 0
Vs1 s1 vss pwl(0 0 3n 0 3.03n {vdd} 4n {vdd} 4.03n 0 5n 0 5.03n {vdd} 7n {vdd} 7.03n 0 9n 0 9.03n {vdd} 12n {vdd} 12.03n 0 13n 0 13.03n {vdd} 14n {vdd} 14.03n 0 15n 0 15.03n {vdd} 16n {vdd} 16.03n 0 18n 0 18.03n {vdd} 23n {vdd} 23.03n 0 24n 0 24.03n {vdd} 25n {vdd} 25.03n 0 29n 0 29.03n {vdd} 32n {vdd} 32.03n 0 35n 0 35.03n {vdd} 36n {vdd} 36.03n 0 38n 0 38.03n {vdd} 39n {vdd} 39.03n 0 41n 0 41.03n {vdd} 43n {vdd} 43.03n 0 44n 0 44.03n {vdd} 46n {vdd} 46.03n 0 47n 0 47.03n {vdd} 48n {vdd} 48.03n 0 49n 0 49.03n {vdd} 51n {vdd} 51.03n 0 52n 0 52.03n {vdd}) td={tbase + 1 * tsep}
Xs1p1 s1_pre s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs1n1 s1_pre s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xs1p2 d1 s1_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs1n2 d1 s1_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdm1 d1 ck500 ck250 q10 q11 q12 q13 vdd vss rx_dmx4
Xw10 q10 vss cparasitic C=10f
Xw11 q11 vss cparasitic C=10f
Xw12 q12 vss cparasitic C=10f
Xw13 q13 vss cparasitic C=10f

* stream 2, PRBS7 from bit 62, 2 tsep after stream 0
Vs2 s2 vss pwl(0 {vdd} 1n {vdd} 1.03n 0 4n 0 4.03n {vdd} 5n {vdd} 5.03n 0 7n 0 7.03n {vdd} 8n {vdd} 8.03n 0 10n 0 10.03n {vdd} 12n {vdd} 12.03n 0 13n 0 13.03n {vdd} 15n {vdd} 15.03n 0 16n 0 16.03n {vdd} 17n {vdd} 17.03n 0 18n 0 18.03n {vdd} 20n {vdd} 20.03n 0 21n 0 21.03n {vdd} 25n {vdd} 25.03n 0 26n 0 26.03n {vdd} 28n {vdd} 28.03n 0 31n 0 31.03n {vdd} 33n {vdd} 33.03n 0 34n 0 34.03n {vdd} 35n {vdd} 35.03n 0 37n 0 37.03n {vdd} 38n {vdd} 38.03n 0 39n 0 39.03n {vdd} 42n {vdd} 42.03n 0 43n 0 43.03n {vdd} 46n {vdd} 46.03n 0 48n 0 48.03n {vdd} 50n {vdd} 50.03n 0 52n 0 52.03n {vdd} 53n {vdd} 53.03n 0 54n 0 54.03n {vdd} 55n {vdd} 55.03n 0) td={tbase + 2 * tsep}
Xs2p1 s2_pre s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs2n1 s2_pre s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xs2p2 d2 s2_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs2n2 d2 s2_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdm2 d2 ck500 ck250 q20 q21 q22 q23 vdd vss rx_dmx4
Xw20 q20 vss cparasitic C=10f
Xw21 q21 vss cparasitic C=10f
Xw22 q22 vss cparasitic C=10f
Xw23 q23 vss cparasitic C=10f

* stream 3, PRBS7 from bit 93, 3 tsep after stream 0
Vs3 s3 vss pwl(0 {vdd} 2n {vdd} 2.03n 0 3n 0 3.03n {vdd} 4n {vdd} 4.03n 0 6n 0 6.03n {vdd} 7n {vdd} 7.03n 0 8n 0 8.03n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 15n {vdd} 15.03n 0 17n 0 17.03n {vdd} 19n {vdd} 19.03n 0 21n 0 21.03n {vdd} 22n {vdd} 22.03n 0 23n 0 23.03n {vdd} 24n {vdd} 24.03n 0 25n 0 25.03n {vdd} 26n {vdd} 26.03n 0 27n 0 27.03n {vdd} 34n {vdd} 34.03n 0 40n 0 40.03n {vdd} 41n {vdd} 41.03n 0 46n 0 46.03n {vdd} 48n {vdd} 48.03n 0 52n 0 52.03n {vdd} 53n {vdd} 53.03n 0 54n 0 54.03n {vdd} 55n {vdd} 55.03n 0) td={tbase + 3 * tsep}
Xs3p1 s3_pre s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs3n1 s3_pre s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xs3p2 d3 s3_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xs3n2 d3 s3_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdm3 d3 ck500 ck250 q30 q31 q32 q33 vdd vss rx_dmx4
Xw30 q30 vss cparasitic C=10f
Xw31 q31 vss cparasitic C=10f
Xw32 q32 vss cparasitic C=10f
Xw33 q33 vss cparasitic C=10f

.control
set num_threads=1
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

* Each transient makes a new plot, so state that outlives a run is kept in
* shell variables.

* nominal run, streams change 50 to 200 ps after the falling edge of CKD
set errlist = ( )
alterparam tbase = 550p
alterparam tsep = 50p
  reset
  save vdd ckd ck500 ck250 d0 d1 d2 d3 q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23 q30 q31 q32 q33 i(Vdiv)
  tran 20p 33.2n

  * find the reference edges and each stream's change time
  * The words are read from the first ck250 edge after 4 ns. The first is read
  * two ck250 periods after the reset is released, when every output holds data.
  let half = v(vdd)[0] / 2
  let t250 = 0
  meas tran tck when v(ckd)=half rise=4
  meas tran t250 when v(ck250)=half rise=1 td=4n
  meas tran t500 when v(ck500)=half rise=1 td=$&tck
  meas tran idiv avg i(Vdiv) from=6n to=30n
  meas tran tch0 when v(d0)=half cross=1 td=$&tck
  meas tran tch1 when v(d1)=half cross=1 td=$&tck
  meas tran tch2 when v(d2)=half cross=1 td=$&tck
  meas tran tch3 when v(d3)=half cross=1 td=$&tck
  let lag = t500 - tck
  set ck500v = $&lag
  set idivv = $&idiv
  set t250v = $&t250
  set halfv = $&half
  let lag = tch0 - tck
  let ph = 1e12 * (lag - 1n * floor(lag / 1n))
  set phase0v = $&ph
  let lag = tch1 - tck
  let ph = 1e12 * (lag - 1n * floor(lag / 1n))
  set phase1v = $&ph
  let lag = tch2 - tck
  let ph = 1e12 * (lag - 1n * floor(lag / 1n))
  set phase2v = $&ph
  let lag = tch3 - tck
  let ph = 1e12 * (lag - 1n * floor(lag / 1n))
  set phase3v = $&ph

  * Stop without figures unless the run holds the last word
  * A failed meas leaves t250 at 0. At the slow corner the run ends 0.45 ns
  * after the last sample.
  let last_sample = t250 + 26n
  if t250 eq 0
    echo no ck250 edge after 4 ns, no figures
    quit 1
  end
  if time[length(time) - 1] lt last_sample + 20p
    echo the transient ends before the last word, no figures
    quit 1
  end
  linearize q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23 q30 q31 q32 q33

  * stream 0: sample each word mid-way between ck250 rising edges
  let rx = vector(28) * 0
  let bad = 0
  let word = 0
  while word < 7
    let ix = floor(($t250v + 2n + word * 4n) / 20p + 0.5)
    let val = q00[ix]
    let rx[4 * word + 0] = 1
    if val < $halfv
      let rx[4 * word + 0] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q01[ix]
    let rx[4 * word + 1] = 1
    if val < $halfv
      let rx[4 * word + 1] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q02[ix]
    let rx[4 * word + 2] = 1
    if val < $halfv
      let rx[4 * word + 2] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q03[ix]
    let rx[4 * word + 3] = 1
    if val < $halfv
      let rx[4 * word + 3] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let word = word + 1
  end

  * best alignment against the pattern
  let best = 28
  let offset = 0
  while offset < 127
    let miss = 28 * mean(abs(rx - prbs[offset, offset + 27]))
    if miss < best
      let best = miss
    end
    let offset = offset + 1
  end
  let errors = best + bad
  set errlist = ( $errlist $&errors )

  * stream 1: sample each word mid-way between ck250 rising edges
  let rx = vector(28) * 0
  let bad = 0
  let word = 0
  while word < 7
    let ix = floor(($t250v + 2n + word * 4n) / 20p + 0.5)
    let val = q10[ix]
    let rx[4 * word + 0] = 1
    if val < $halfv
      let rx[4 * word + 0] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q11[ix]
    let rx[4 * word + 1] = 1
    if val < $halfv
      let rx[4 * word + 1] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q12[ix]
    let rx[4 * word + 2] = 1
    if val < $halfv
      let rx[4 * word + 2] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q13[ix]
    let rx[4 * word + 3] = 1
    if val < $halfv
      let rx[4 * word + 3] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let word = word + 1
  end

  * best alignment against the pattern
  let best = 28
  let offset = 0
  while offset < 127
    let miss = 28 * mean(abs(rx - prbs[offset, offset + 27]))
    if miss < best
      let best = miss
    end
    let offset = offset + 1
  end
  let errors = best + bad
  set errlist = ( $errlist $&errors )

  * stream 2: sample each word mid-way between ck250 rising edges
  let rx = vector(28) * 0
  let bad = 0
  let word = 0
  while word < 7
    let ix = floor(($t250v + 2n + word * 4n) / 20p + 0.5)
    let val = q20[ix]
    let rx[4 * word + 0] = 1
    if val < $halfv
      let rx[4 * word + 0] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q21[ix]
    let rx[4 * word + 1] = 1
    if val < $halfv
      let rx[4 * word + 1] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q22[ix]
    let rx[4 * word + 2] = 1
    if val < $halfv
      let rx[4 * word + 2] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q23[ix]
    let rx[4 * word + 3] = 1
    if val < $halfv
      let rx[4 * word + 3] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let word = word + 1
  end

  * best alignment against the pattern
  let best = 28
  let offset = 0
  while offset < 127
    let miss = 28 * mean(abs(rx - prbs[offset, offset + 27]))
    if miss < best
      let best = miss
    end
    let offset = offset + 1
  end
  let errors = best + bad
  set errlist = ( $errlist $&errors )

  * stream 3: sample each word mid-way between ck250 rising edges
  let rx = vector(28) * 0
  let bad = 0
  let word = 0
  while word < 7
    let ix = floor(($t250v + 2n + word * 4n) / 20p + 0.5)
    let val = q30[ix]
    let rx[4 * word + 0] = 1
    if val < $halfv
      let rx[4 * word + 0] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q31[ix]
    let rx[4 * word + 1] = 1
    if val < $halfv
      let rx[4 * word + 1] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q32[ix]
    let rx[4 * word + 2] = 1
    if val < $halfv
      let rx[4 * word + 2] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let val = q33[ix]
    let rx[4 * word + 3] = 1
    if val < $halfv
      let rx[4 * word + 3] = 0
    end
    if abs(val - $halfv) < 0.6 * $halfv
      let bad = bad + 1
    end
    let word = word + 1
  end

  * best alignment against the pattern
  let best = 28
  let offset = 0
  while offset < 127
    let miss = 28 * mean(abs(rx - prbs[offset, offset + 27]))
    if miss < best
      let best = miss
    end
    let offset = offset + 1
  end
  let errors = best + bad
  set errlist = ( $errlist $&errors )
  echo progress: change $phase0v $phase1v $phase2v $phase3v ps, errors $&errors (stream 3)
compose nominal values $errlist
let total = length(nominal) * mean(nominal)
set nominalv = $&total
let lag = 1e12 * $ck500v
set delayv = $&lag
let current = -1e6 * $idivv
set currentv = $&current

let demux_errors = $nominalv
let demux_bits = 112
let demux_ck500_delay_ps = $delayv
let demux_divider_current_ua = $currentv
print demux_errors demux_bits demux_ck500_delay_ps demux_divider_current_ua

.endc
.end
