* Rail impedance of a one-ampere AC test current

* Refuse a missing or short sweep
let found = 0
if length(rail_response) > 20
  if length(frequency) = length(rail_response)
    let found = 1
  end
end
if found = 0
  echo vddt_rail: no response of the rail
  quit 1
end

* Refuse a sweep that does not span 10 MHz to 2 GHz
if real(frequency[0]) > 10meg
  echo vddt_rail: the sweep starts above 10 MHz
  quit 1
end
if real(frequency[length(frequency) - 1]) < 2g
  echo vddt_rail: the sweep stops below 2 GHz
  quit 1
end

* Take the peak from 10 MHz to 2 GHz and the value at 1 GHz
let magnitude = abs(rail_response)
let band = (real(frequency) ge 10meg) * (real(frequency) le 2g)
let in_band = magnitude * band
let vddt_rail_peak_mohm = 1e3 * vecmax(in_band)
let at_peak = in_band ge vecmax(in_band)
let vddt_rail_peak_mhz = 1e-6 * vecmax(real(frequency) * at_peak)
let near_1g = abs(real(frequency) - 1g)
let at_1g = near_1g le vecmin(near_1g)
let vddt_rail_1g_mohm = 1e3 * vecmax(magnitude * at_1g)
unlet rail_response
