* Deskew line delay against code

* Follow one rising and one falling edge through the line for each code.
* Code k switches stage (k-1) mod 8 and is held for one period plus k times
* the growth, or for the short hold when that stage is the last. The edge taken
* is the first to reach that stage after the switch has settled, and it must
* clear the stage that the next switch loads before that switch, so it sees
* exactly code k everywhere.
* Every search opens 100 ps early and skips a crossing found before the time
* it is after, because ngspice 45 misplaces a crossing that falls between the
* first two points of a search.
let half = vdd / 2
let settle = 250p
let margin = 100p
let lead = 100p
let cross = vector(10)
let rise = vector(129)
let fall = vector(129)
let room = vector(129) + 1

* List the switch times of all codes
let switches = vector(130)
let switches[0] = warmup
let short = vector(129) * 0
let code = 0
while code < 129
  let hold = period + growth * code
  if code > 0 & code - 8 * floor(code / 8) = 0
    let hold = short_hold
    let short[code] = 1
  end
  let switches[code + 1] = switches[code] + hold
  let code = code + 1
end

let code = 0
while code <= 128
  let switched = switches[code]
  let next_switch = switches[code + 1]
  if code = 0
    let stage = -1
    let anchor = 0
    let start = warmup - 1n
  else
    let stage = code - 1 - 8 * floor((code - 1) / 8)
    let anchor = stage
    let start = switched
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
    meas tran found when node$&anchor=$&half $edge=1 td=$&early
    if found < opening
      let found = -1
      meas tran found when node$&anchor=$&half $edge=2 td=$&early
    end
    if found < 0
      echo deskew: no $edge edge at node $&anchor for code $&code
      quit 1
    end
    let cross[anchor] = found
    let node = anchor - 1
    while node >= 0
      let found = -1
      let after = cross[node + 1] - 0.9n
      meas tran found when node$&node=$&half $edge=1 td=$&after
      if found < 0 | found > cross[node + 1]
        echo deskew: lost the $edge edge at node $&node for code $&code
        quit 1
      end
      let cross[node] = found
      let node = node - 1
    end
    let node = anchor + 1
    while node <= 9
      let found = -1
      let after = cross[node - 1] - lead
      meas tran found when node$&node=$&half $edge=1 td=$&after
      if found < cross[node - 1] | found > cross[node - 1] + 0.9n
        echo deskew: lost the $edge edge at node $&node for code $&code
        quit 1
      end
      let cross[node] = found
      let node = node + 1
    end
    if code < 128
      let loaded = stage + 2 - 8 * floor((stage + 1) / 8)
      if cross[loaded] + margin > next_switch
        echo deskew: the $edge edge for code $&code is overtaken by the next step
        quit 1
      end
      let room[code] = min(room[code], next_switch - cross[loaded] - margin)
    end
    if polarity = 0
      let rise[code] = cross[9] - cross[0]
    else
      let fall[code] = cross[9] - cross[0]
    end
    let polarity = polarity + 1
  end
  let code = code + 1
end

* Report the figures
let delay = (rise + fall) / 2
let steps = abs(delay[1,128] - delay[0,127])
let delay0_ps = delay[0] * 1e12
let delay128_ps = delay[128] * 1e12
let range_ps = (delay[128] - delay[0]) * 1e12
let max_step_ps = vecmax(steps) * 1e12
let min_step_ps = vecmin(steps) * 1e12
let max_duty_error_ps = vecmax(abs(fall - rise)) * 1e12
print delay0_ps delay128_ps range_ps max_step_ps min_step_ps max_duty_error_ps

* Report the least room left before a step, the short holds apart
let short_room = 1
let long_room = 1
let code = 0
while code < 128
  if short[code] = 1
    let short_room = min(short_room, room[code])
  else
    let long_room = min(long_room, room[code])
  end
  let code = code + 1
end
let short_room_ps = short_room * 1e12
let long_room_ps = long_room * 1e12
echo deskew: least room before a step $&long_room_ps ps and after a short hold $&short_room_ps ps

* List the delay of every code
let code = 0
while code <= 128
  let rise_ps = rise[code] * 1e12
  let fall_ps = fall[code] * 1e12
  echo deskew: code $&code rise $&rise_ps ps fall $&fall_ps ps
  let code = code + 1
end
