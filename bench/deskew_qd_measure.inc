* DLL lock on the quadrature line and its replica

* Step the code by 16 from 0 to 128
save cke ckd ckd_line replica replica_line ckeb_pd pd
+ xqd.n1 xqd.n2 xqd.n3 xqd.n4 xqd.n5 xqd.n6 xqd.n7 xqd.n8
+ xreplica.n1 xreplica.n2 xreplica.n3 xreplica.n4 xreplica.n5 xreplica.n6 xreplica.n7 xreplica.n8
echo deskew_qd: stepping the code by 16 from 0 to 128 under a running clock

* End the sweep just after the detector's last reading
let sweep_end = warmup + 9 * period - 0.25n
tran 20p $&sweep_end
echo deskew_qd: transient done, timing 9 codes on both lines

* Name both paths' nodes in order, from clock buffer output to clock buffer output
let qd0 = v(cke)
let qd1 = v(xqd.n1)
let qd2 = v(xqd.n2)
let qd3 = v(xqd.n3)
let qd4 = v(xqd.n4)
let qd5 = v(xqd.n5)
let qd6 = v(xqd.n6)
let qd7 = v(xqd.n7)
let qd8 = v(xqd.n8)
let qd9 = v(ckd_line)
let qd10 = v(ckd)
let replica0 = v(ckd)
let replica1 = v(xreplica.n1)
let replica2 = v(xreplica.n2)
let replica3 = v(xreplica.n3)
let replica4 = v(xreplica.n4)
let replica5 = v(xreplica.n5)
let replica6 = v(xreplica.n6)
let replica7 = v(xreplica.n7)
let replica8 = v(xreplica.n8)
let replica9 = v(replica_line)
let replica10 = v(replica)

* Follow one rising and one falling edge through each path for every 16th
* code. The edge taken is the first to enter after the step has settled, and
* it must leave before the next step.
* Every search opens 100 ps early and skips a crossing found before the time
* it is after, because ngspice 45 misplaces a crossing that falls between the
* first two points of a search.
let half = supply / 2
let first = 0
let settle = 250p
let margin = 100p
let lead = 100p
let qd_rise = vector(9)
let qd_fall = vector(9)
let line_rise = vector(9)
let line_fall = vector(9)
let replica_rise = vector(9)
let replica_fall = vector(9)
let detector = vector(9) * 0
let group = 0
while group <= 8
  let code = 16 * group
  if group = 0
    let start = warmup - 1n
  else
    let start = warmup + group * period
  end
  let which = 0
  while which < 2
    if which = 0
      set target = qd
    else
      set target = replica
    end
    let polarity = 0
    while polarity < 2
      if polarity = 0
        set edge = rise
      else
        set edge = fall
      end
      let opening = start + settle
      let early = opening - lead
      let found = -1
      meas tran found when $target$&first=$&half $edge=1 td=$&early
      if found < opening
        let found = -1
        meas tran found when $target$&first=$&half $edge=2 td=$&early
      end
      if found < 0
        echo deskew_qd: no $edge edge into $target for code $&code
        quit 1
      end
      let entry = found
      let exit = found
      let node = 1
      while node <= 10
        let found = -1
        let after = exit - lead
        meas tran found when $target$&node=$&half $edge=1 td=$&after
        if found < exit | found > exit + 0.9n
          echo deskew_qd: lost the $edge edge at $target node $&node for code $&code
          quit 1
        end
        let exit = found
        if node = 9
          let line_exit = found
        end
        let node = node + 1
      end
      if group < 8 & exit + margin > warmup + (group + 1) * period
        echo deskew_qd: the $edge edge on $target for code $&code is overtaken by the next step
        quit 1
      end
      if which = 0
        if polarity = 0
          let qd_rise[group] = exit - entry
          let line_rise[group] = line_exit - entry
        else
          let qd_fall[group] = exit - entry
          let line_fall[group] = line_exit - entry
        end
      else
        if polarity = 0
          let replica_rise[group] = exit - entry
        else
          let replica_fall[group] = exit - entry
        end
      end
      let polarity = polarity + 1
    end
    let which = which + 1
  end

  * Read the detector just before the next step
  let sample = warmup + (group + 1) * period - 0.3n
  let level = -10
  meas tran level find v(pd) at=$&sample
  if level < -1
    echo deskew_qd: no detector output for code $&code
    quit 1
  end
  if level > half
    let detector[group] = 1
  end
  let qd_ps = (qd_rise[group] + qd_fall[group]) * 0.5e12
  let replica_ps = (replica_rise[group] + replica_fall[group]) * 0.5e12
  let line_ps = (line_rise[group] + line_fall[group]) * 0.5e12
  let line_skew_ps = (line_rise[group] - line_fall[group]) * 1e12
  let qd_skew_ps = (qd_rise[group] - qd_fall[group]) * 1e12
  let pd_read = detector[group]
  echo deskew_qd: code $&code line $&line_ps ps qd $&qd_ps ps replica $&replica_ps ps pd $&pd_read
  echo deskew_qd: code $&code rise minus fall $&line_skew_ps ps on the line, $&qd_skew_ps ps to CKD
  let group = group + 1
end

* Report the duty error of the quadrature line and the replica's offset
let qd_max_duty_error_ps = vecmax(abs(line_fall - line_rise)) * 1e12
echo qd_max_duty_error_ps = $&qd_max_duty_error_ps
let qd_delay = (qd_rise + qd_fall) / 2
let replica_delay = (replica_rise + replica_fall) / 2
let replica_offset_ps = vecmax(abs(replica_delay - qd_delay)) * 1e12
echo replica_offset_ps = $&replica_offset_ps

* Find the first code step over which the detector turns from early to late
set lock_low = -1
let group = 0
while group < 8
  if (detector[group] = 0) & (detector[group + 1] = 1)
    if $lock_low < 0
      let total_low = qd_delay[group] + replica_delay[group]
      let total_high = qd_delay[group + 1] + replica_delay[group + 1]
      let target = 500p * (2 * floor(total_high / 1n) + 1)
      if target > total_high
        let target = target - 1n
      end
      let estimate = floor(16 * (group + (target - total_low) / (total_high - total_low)))
      let estimate = max(16 * group, min(estimate, 16 * group + 15))
      set lock_low = $&estimate
    end
  end
  let group = group + 1
end
if $lock_low < 0
  echo deskew_qd: the detector finds no lock within the range
  quit 1
end

* Hold the codes on either side of the estimate, and move them until the
* detector reads early at the lower code and late at the upper one
* The search state is kept in shell variables, because every tran opens a new
* plot that hides the vectors of the last one.
alterparam sweep = 0
let upper = $lock_low + 1
set lock_high = $&upper
set pd_low = -1
set pd_high = -1
set runs = 0
while $runs < 6
  if $pd_low < 0
    set held = $lock_low
  else
    set held = $lock_high
  end
  alterparam code = $held
  reset
  save cke ckd ckeb_pd replica pd

  * Stop just after the detector's reading, which comes at most 7.65 ns in
  echo deskew_qd: holding code $held
  tran 20p 7.7n
  let half = supply / 2
  let lead = 100p
  let cke_edge = -1
  let ckd_edge = -1
  let replica_edge = -1
  let ckeb_edge = -1
  let level = -10

  * Take the first edges after 6.2 ns, opening each search early as above
  meas tran cke_edge when v(cke)=$&half rise=1 td=6.1n
  if cke_edge < 6.2n
    let cke_edge = -1
    meas tran cke_edge when v(cke)=$&half rise=2 td=6.1n
  end
  let window = cke_edge - lead
  meas tran ckd_edge when v(ckd)=$&half rise=1 td=$&window
  if ckd_edge < cke_edge
    let ckd_edge = -1
    meas tran ckd_edge when v(ckd)=$&half rise=2 td=$&window
  end
  meas tran replica_edge when v(replica)=$&half rise=1 td=6.1n
  if replica_edge < 6.2n
    let replica_edge = -1
    meas tran replica_edge when v(replica)=$&half rise=2 td=6.1n
  end
  let before = replica_edge - 0.5n
  let after = replica_edge + 450p
  meas tran ckeb_edge when v(ckeb_pd)=$&half rise=1 td=$&before
  meas tran level find v(pd) at=$&after
  if cke_edge < 0 | ckd_edge < 0 | replica_edge < 0 | ckeb_edge < 0 | level < -1
    echo deskew_qd: an edge or the detector is missing at code $held
    quit 1
  end
  let lag = ckd_edge - cke_edge
  let position = lag - 500p * floor(lag / 500p)
  let skew = replica_edge - ckeb_edge
  let late = level gt half
  let position_ps = position * 1e12
  let skew_ps = skew * 1e12
  echo deskew_qd: code $held held, CKD $&position_ps ps past a quarter period, replica $&skew_ps ps after CKEB at the detector, pd $&late
  let runs_next = $runs + 1
  set runs = $&runs_next
  if $pd_low < 0
    if late = 1
      let moved = $lock_low - 1
      set lock_high = $lock_low
      set lock_low = $&moved
      set pd_high = 1
      set position_high = $&position
      set skew_high = $&skew
    else
      set pd_low = 0
      set position_low = $&position
      set skew_low = $&skew
      if $pd_high = 1
        set runs = 99
      end
    end
  else
    if late = 0
      let moved = $lock_high + 1
      set lock_low = $lock_high
      set lock_high = $&moved
      set position_low = $&position
      set skew_low = $&skew
    else
      set pd_high = 1
      set position_high = $&position
      set skew_high = $&skew
      set runs = 99
    end
  end
end
if $runs < 99
  echo deskew_qd: the lock was not bracketed within six held codes
  quit 1
end

* Report the lock
let dll_code = $lock_low + 0.5
let ckd_position_ps = ($position_low + $position_high) / 2 * 1e12
let ckd_error_ps = ckd_position_ps - 250
let pd_offset_ps = ($skew_low + $skew_high) / 2 * 1e12
echo dll_code = $&dll_code
echo ckd_position_ps = $&ckd_position_ps
echo ckd_error_ps = $&ckd_error_ps
echo pd_offset_ps = $&pd_offset_ps
