* Slicer offset search

* Bisect the input offset over +-64 mV in eight steps
* Each step drives -40 mV to leave a 0 in the latch, then holds the level
* under test, and reads lq 0.3 ns before the third clock edge. The figure is the
* level at which the first decision after a 0 turns to 1, as a slow ramp from
* below would find it. The search state is kept in shell variables, because
* every tran opens a new plot that hides the vectors of the last one.
* Steps are limited to 10 ps. Against 2 ps steps this moves the threshold of a
* mismatch sample by up to 55 uV, about a ninth of what the search resolves.
set search_low = -64e-3
set search_high = 64e-3
set search_step = 0
while $search_step < 8
  let level = ($search_low + $search_high) / 2
  set search_level = $&level
  alterparam first = -40m
  alterparam second = $search_level
  alterparam third = $search_level
  reset
  tran 2p 1.95n 0 10p
  let decided = -10
  meas tran decided find v(xdut.lq) at=1.9n
  if decided < -1
    echo slicer: no decision read at step $search_step
    quit 1
  end
  let level_mv = $search_level * 1e3
  echo slicer: step $search_step at $&level_mv mV, lq $&decided V
  if decided > supply / 2
    set search_high = $search_level
  else
    set search_low = $search_level
  end
  let next = $search_step + 1
  set search_step = $&next
end

* Refuse an offset that sits at either end of the search
let low = $search_low
let high = $search_high
if low < -63.9e-3 | high > 63.9e-3
  echo slicer: the decision never changed within +-64 mV
  quit 1
end
let offset_mv = 1e3 * (low + high) / 2
echo offset_mv = $&offset_mv
