* Reference settling and ripple of one pair of filters

* Refuse a missing or short input
let found = 0
if length(output_high) > 100
  if length(output_low) = length(output_high)
    if length(input_high) = length(output_high)
      if length(input_low) = length(output_high)
        let found = 1
      end
    end
  end
end
if found = 0
  echo vref: a filter input or output is missing
  quit 1
end

* Average over the last 10 ns, and take the ripple over the last 4 ns
let stop = time[length(time) - 1]
let last = time ge (stop - 10n)
let tail = time ge (stop - 4n)
let final_high = mean(output_high * last) / mean(last)
let final_low = mean(output_low * last) / mean(last)
let error_high = final_high - mean(input_high * last) / mean(last)
let error_low = final_low - mean(input_low * last) / mean(last)
let ripple_high = vecmax(output_high * tail - 10 * (1 - tail)) - vecmin(output_high * tail + 10 * (1 - tail))
let ripple_low = vecmax(output_low * tail - 10 * (1 - tail)) - vecmin(output_low * tail + 10 * (1 - tail))

* Find the last moment outside 2 mV of the final value
let settle_high = vecmax(time * (abs(output_high - final_high) gt 2m))
let settle_low = vecmax(time * (abs(output_low - final_low) gt 2m))

* Keep the worse start
let settle_ns = 1e9 * settle_high
if settle_low > settle_high
  let settle_ns = 1e9 * settle_low
end
let ripple_mv = 1e3 * ripple_high
if ripple_low > ripple_high
  let ripple_mv = 1e3 * ripple_low
end
let error_mv = 1e3 * error_high
if abs(error_low) > abs(error_high)
  let error_mv = 1e3 * error_low
end

* Refuse a run that ends before the settling does
if settle_ns > 1e9 * (stop - 10n)
  echo vref: the run ends before the settling does
  quit 1
end
unlet input_high input_low output_high output_low
