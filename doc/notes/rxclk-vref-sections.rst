Reference filter needs three sections
=====================================

Two rppd and cap_cmim sections could not hold the ripple under 1 mV at the fast corner and settle to 2 mV within 40 ns at the slow corner. The schematic with 4.3 ns and 7.6 ns sections settled in 73.5 ns at typical with 0.58 mV of ripple (vref bench, start at `vss`). For two real poles the ripple falls as the product of the time constants while the settling time grows with their geometric mean, and rppd and cap_cmim together move the time constants by a factor of 1.5 from the fast to the slow corner. The best two-section sizing in a hand sweep still settled in about 78 ns at slow.

The filter now has three sections (600 ohm and 3.75 pF, 1.2 kohm and 1 pF, 6 kohm and 0.4 pF). The third pole adds attenuation at 1 GHz faster than it adds delay, so both targets hold at every corner. Every capacitor is still split equally between `vddt` and `vss`.
