* Rail droop of each pattern and the worst of them

* Stop with an error if the run ended before the last window closed, because a
* measure whose window runs past the end still returns the part it saw.
let reached = time[length(time) - 1]
if reached lt 155.00n
  echo error: the droop run ended at $&reached s, inside the last window
  quit 1
end

* peak-to-peak rail across the die, for each pattern
let rail = v(vdd_die)-v(vss_die)
meas tran step_high max rail from=3.00n to=30.00n
meas tran step_low min rail from=3.00n to=30.00n
let droop_step_mv = (step_high-step_low)*1000
print droop_step_mv

meas tran period5_high max rail from=32.00n to=60.00n
meas tran period5_low min rail from=32.00n to=60.00n
let droop_period5_mv = (period5_high-period5_low)*1000
print droop_period5_mv

meas tran period7_high max rail from=62.00n to=91.50n
meas tran period7_low min rail from=62.00n to=91.50n
let droop_period7_mv = (period7_high-period7_low)*1000
print droop_period7_mv

meas tran prbs_high max rail from=93.50n to=155.00n
meas tran prbs_low min rail from=93.50n to=155.00n
let droop_prbs_mv = (prbs_high-prbs_low)*1000
print droop_prbs_mv

* worst of the patterns
let droop_mv = droop_step_mv
if droop_period5_mv gt droop_mv
  let droop_mv = droop_period5_mv
end
if droop_period7_mv gt droop_mv
  let droop_mv = droop_period7_mv
end
if droop_prbs_mv gt droop_mv
  let droop_mv = droop_prbs_mv
end
print droop_mv
