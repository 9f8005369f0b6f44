Delay stage loses the clock at the slow corner
==============================================

The first ``rx_dly_stage`` was a single inverter with all 16 unit loads on its
output. At the slow corner the line swallowed clock pulses above code 83 of 128
(bench ``deskew``, schematic). With ten or more units on one node the output
no longer reached the rails within the 500 ps half period, so each stage
amplified the duty-cycle error of the one before it until pulses vanished.

The stage is now two inverters with eight units each, even bits on the first
and odd bits on the second. Every node then carries at most half the load, the
range per code is unchanged, and code 128 swings rail to rail at the slow
corner. The stage is non-inverting, so the output buffer of ``rx_dly`` is one
unloaded stage.
