Clock receiver kick on vref
===========================

With the mirror input on the pad side and a 4u input pair, the clock receiver put 8.8 mV peak to peak of 1 GHz ripple on `vref` (clkrx bench, typical, schematic). The charge came through the gate-drain capacitance of the vref device, whose drain was the swinging amplifier output, and through its gate-source capacitance from the tail. The mirror input now sits on the vref side, so that drain hardly moves, and the pair is 2u. The ripple on `vref` with the receiver attached is now 1.5 mV at typical and 2.1 mV at fast. Note that the vref bench measures the filter alone, and that every other load on `vref` adds its own kick.

The kick is now kept off the shared `vref` by a filter on the receiver's own reference input (note rxclk-vref-local-filter).
