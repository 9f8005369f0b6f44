Duty-cycle error with the channel's swing
=========================================

The first receiver that met the duty-cycle target with a 0.6 V pad swing and 30 ps edges gave 19.7 ps at typical and 36.6 ps at slow with the swing that the channel leaves (0.29 V at the pad, 250 ps edges, clkrx_swing bench, schematic). Comparing the two benches showed about 12 mV of systematic input offset, which the slow edges turn into time. Most of it came from the 0.13u mirror, whose current followed the difference between its two drain voltages at the switching point. The mirror is now 4u/0.3u, which gives 9.4 ps at typical and 25.6 ps at slow with the reduced swing, and -3.3 ps at typical with the full swing.

A larger and longer input pair widened the gap between the two benches, because its kick on `vref` lands right at the crossing. A matched common-source second stage and a neutralising device on `vref` were also tried and did not help.
