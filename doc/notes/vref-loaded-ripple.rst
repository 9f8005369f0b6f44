Reference ripple with its real loads
====================================

The reference testbench measured the filter alone, so the kick of the clock
receiver never showed in its ripple row. The testbench now puts the lane's
loads on both filters of ``rx_vref``: ``rx_clkrx`` into its first delay stage
on ``vref``, and ``rx_eq`` at code 8 with ``rx_bias``, its ``iref`` from a PMOS
mirror and ``en`` high, on ``vref_eq``, with the data pad held at 1.

+------------+--------------------+------------------+
| Reference  | Settling to 2 mV   | Ripple at 1 GHz  |
+============+====================+==================+
| ``vref``   | 33.1 ns            | 1.20 mV          |
+------------+--------------------+------------------+
| ``vref_eq``| 32.9 ns            | 0.41 mV          |
+------------+--------------------+------------------+

These are at typical, worse of the starts at ``vddt`` and ``vss`` (vref
testbench, schematic). The clock receiver's kick through its input pair puts
1.20 mV of ripple on ``vref``, over the 1 mV row (0.84 mV at slow and
1.68 mV at fast, where ``vref_eq`` has 0.78 mV). The equaliser's reference
holds the row, because its pairs are degenerated and its gates see no clock.
The fix belongs in the clock receiver's input stage, and the row stays open
until then. Note that the settling at slow, 39.96 ns, leaves almost no margin
against the 40 ns row once the clock receiver loads the filter.
