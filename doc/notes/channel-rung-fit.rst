Skin rungs on evenly spread poles
=================================

With six parallel R-L rungs on poles spread evenly in log frequency from the skin corner to 90 GHz, the ladder's internal resistance was off by up to 5% and its internal reactance by up to 7% between 1 MHz and 30 GHz. The sqrt(f) law spans more than four decades here, because the skin corner sits near 4.5 MHz, and fixed poles leave ripple between them. The poles are now placed by a least-squares fit, with the residues solved as non-negative least squares at each step, and the skin fit is weighted by the whole internal impedance. The internal resistance is then within 1.1% and the reactance within 2.5% over the fit band, and the ladder agrees with the continuous line to 0.07 dB and 0.3 degrees up to 3 GHz.

The four dielectric rungs still miss G by up to 12% between 10 MHz and 3 GHz, and by 23% at the ends of the fit band, while the capacitance is within 0.5%. The dielectric carries only about 0.1 dB of the 6 dB at 1 GHz, so this is worth about 0.01 dB, and more rungs were not added because every rung adds 75 nodes to the lane.
