Clock receiver duty cycle under mismatch
========================================

The clock receiver meets its duty-cycle target at every corner without mismatch, but its 2u/0.13u input pair does not switch fully with the pad's swing, so its input offset moves both edges. A 10 mV offset at the vref input moved the duty-cycle error by 8 ps with the 0.6 V swing and by 27 ps with the channel's 0.29 V swing (clkrx and clkrx_swing benches, typical, schematic). Twelve mismatch samples of the kit's typical mismatch models, run outside signoff with seeds 1 to 12, gave a standard deviation of 8.6 ps (worst -22.2 ps) with the 0.6 V swing and 23.1 ps (worst 45.6 ps) with the 0.29 V swing.

An 8u pair cut the sensitivity to 3.4 ps for 10 mV with the full swing, and a 10 kohm and 1 pF filter inside the cell kept its larger kick off `vref` (0.39 mV of ripple). The pad's edges then coupled through the pair onto the amplifier output and moved the duty-cycle error to -48 ps with the full swing, so that version was not kept. The receiver still needs a higher-gain first stage or a duty-cycle correction behind it before the lane can rely on 10 ps.
