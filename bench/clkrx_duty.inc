* Clock receiver duty cycle of ck over cycles 1 and 4 after 18 ns, against the pad

* Preset every time, because a failed meas keeps the old value
let ck_rise = -1
let ck_fall = -1
let ck_rise_next = -1
let ck_rise_b = -1
let ck_fall_b = -1
let ck_rise_b_next = -1
let pad_rise = -1
let half = 0.5 * v(vdd)[0]
let mid = 0.75 * v(vdd)[0]

* Time the first and fourth cycles after 18 ns
meas tran ck_rise when v(ck)=$&half rise=1 td=18n
meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
meas tran ck_rise_next when v(ck)=$&half rise=2 td=18n
meas tran ck_rise_b when v(ck)=$&half rise=4 td=18n
meas tran ck_fall_b when v(ck)=$&half fall=1 td=$&ck_rise_b
meas tran ck_rise_b_next when v(ck)=$&half rise=5 td=18n
let pad_start = ck_rise - 1n
meas tran pad_rise when v(pad)=$&mid rise=1 td=$&pad_start

* Refuse a clock that stopped or a pad that never crossed its mid level
let times = vector(7)
let times[0] = ck_rise
let times[1] = ck_fall
let times[2] = ck_rise_next
let times[3] = ck_rise_b
let times[4] = ck_fall_b
let times[5] = ck_rise_b_next
let times[6] = pad_rise
if vecmin(times) < 0
  echo clkrx_duty: ck or pad did not cross its threshold
  quit 1
end
meas tran pad_swing pp v(pad) from=ck_rise to=ck_rise_b

* Report swing, delay and duty-cycle error
let clkrx_mismatch_pad_mv = 1e3 * pad_swing
let clkrx_mismatch_delay_ps = 1e12 * (ck_rise - pad_rise)
let high_a = ck_fall - ck_rise
let high_b = ck_fall_b - ck_rise_b
let clkrx_mismatch_duty_ps = 1e12 * (0.5 * (high_a + high_b) - 0.25 * (ck_rise_next - ck_rise + ck_rise_b_next - ck_rise_b))
print clkrx_mismatch_pad_mv clkrx_mismatch_delay_ps clkrx_mismatch_duty_ps
