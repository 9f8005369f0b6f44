rx_dmx2 as the DLL phase detector

.param skew=0

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* sampling clock, the replica line output
Vck ck_src vss pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
Xkp1 ck_pre ck_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xkn1 ck_pre ck_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xkp2 ckx ck_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xkn2 ckx ck_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* sampled clock, CKEB, moved by skew
Vd d_src vss pulse(0 {vdd} {0.2n + skew} 30p 30p 470p 1n)
Xdp1 d_pre d_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xdn1 d_pre d_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdp2 dx d_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xdn2 dx d_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* detector and its wire to the logic
Xpd dx ckx pd pd_unused vdd vss rx_dmx2
Xwpd pd vss cparasitic C=10f
Xwun pd_unused vss cparasitic C=2f

.control
set num_threads=1

* coarse sweep of d against ck, 10 ps steps
* The detector is read after the second clock edge. The first edge has left
* the same decision in the flop, so the level matches that of later edges, and
* 5 ps steps move the measured skew by under 0.1 ps.
set skewlist = ( )
set pdlist = ( )
foreach sk -20p -10p 0 10p 20p 30p 40p 50p 60p 70p 80p 90p 100p 110p 120p 130p 140p 150p 160p
  alterparam skew = $sk
  reset
  save vdd ckx dx pd
  tran 2p 2.2n 0 5p
  let half = v(vdd)[0] / 2
  meas tran tck when v(ckx)=half rise=2
  meas tran tdx when v(dx)=half rise=2
  let sample = tck + 450p
  meas tran level find v(pd) at=$&sample
  let lead = 1000 + 1e12 * (tdx - tck)
  let frac = 1 + level / (2 * half)
  set skewlist = ( $skewlist $&lead )
  set pdlist = ( $pdlist $&frac )
end

* find the step where the decision falls from 1 to 0
* The lists hold skew + 1000 ps and level + 1, because compose would read a
* negative entry as a subtraction.
compose skews values $skewlist
compose levels values $pdlist
let skews = skews - 1000
let levels = levels - 1
let flips = 0
let low = 0
let p = 1
while p < length(skews)
  if levels[p - 1] > 0.5
    if levels[p] < 0.5
      let flips = flips + 1
      let low = 1e-12 * (-20 + 10 * (p - 1))
    end
  end
  let p = p + 1
end
set flipsv = $&flips
let fine = low
set f1 = $&fine
let fine = low + 1p
set f2 = $&fine
let fine = low + 2p
set f3 = $&fine
let fine = low + 3p
set f4 = $&fine
let fine = low + 4p
set f5 = $&fine
let fine = low + 5p
set f6 = $&fine
let fine = low + 6p
set f7 = $&fine
let fine = low + 7p
set f8 = $&fine
let fine = low + 8p
set f9 = $&fine
let fine = low + 9p
set f10 = $&fine
let fine = low + 10p
set f11 = $&fine
echo progress: coarse flips $&flips, fine sweep from $&low s

* fine sweep across that step, 1 ps
set skewlist = ( )
set pdlist = ( )
foreach sk $f1 $f2 $f3 $f4 $f5 $f6 $f7 $f8 $f9 $f10 $f11
  alterparam skew = $sk
  reset
  save vdd ckx dx pd
  tran 2p 2.2n 0 5p
  let half = v(vdd)[0] / 2
  meas tran tck when v(ckx)=half rise=2
  meas tran tdx when v(dx)=half rise=2
  let sample = tck + 450p
  meas tran level find v(pd) at=$&sample
  let lead = 1000 + 1e12 * (tdx - tck)
  let frac = 1 + level / (2 * half)
  set skewlist = ( $skewlist $&lead )
  set pdlist = ( $pdlist $&frac )
end

* decision threshold and the span left unresolved 450 ps after the edge
compose skews values $skewlist
compose levels values $pdlist
let skews = skews - 1000
let levels = levels - 1
print skews levels
let unresolved = 0
let threshold = 0
let p = 0
while p < length(skews)
  if abs(levels[p] - 0.5) < 0.3
    let unresolved = unresolved + 1
  end
  if p > 0
    if levels[p - 1] > 0.5
      if levels[p] < 0.5
        let threshold = skews[p - 1] + (skews[p] - skews[p - 1]) * (levels[p - 1] - 0.5) / (levels[p - 1] - levels[p])
      end
    end
  end
  let p = p + 1
end
let demux_pd_threshold_ps = threshold
let demux_pd_flips = $flipsv
let demux_pd_unresolved_ps = unresolved
print demux_pd_threshold_ps demux_pd_flips demux_pd_unresolved_ps
.endc
.end
