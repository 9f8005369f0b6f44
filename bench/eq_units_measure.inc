* Spread of the DAC unit currents, from their degeneration drops

* Refuse a missing or short set of drops
let found = 0
if length(drops_direct) = 15
  if length(drops_peak) = 15
    let found = 1
  end
end
if found = 0
  echo eq_units: no drops for the 15 units
  quit 1
end
if vecmin(drops_direct) <= 0
  echo eq_units: a direct unit carries no current
  quit 1
end
if vecmin(drops_peak) <= 0
  echo eq_units: a high-pass unit carries no current
  quit 1
end

* Print each path's mean, spread and standard deviation over the units
let unit_sigma_pct = 0
foreach path direct peak
  let average = mean(drops_{$path})
  let average_mv = average * 1000
  let spread = (vecmax(drops_{$path}) - vecmin(drops_{$path})) / average * 100
  let sigma = sqrt(mean((drops_{$path} - average) * (drops_{$path} - average))) / average * 100
  echo unit_drop_{$path}_mv = $&average_mv
  echo unit_spread_{$path}_pct = $&spread
  echo unit_sigma_{$path}_pct = $&sigma
  if sigma > unit_sigma_pct
    let unit_sigma_pct = sigma
  end
end
echo unit_sigma_pct = $&unit_sigma_pct
