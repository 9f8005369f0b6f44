Wrong and late bits below 5 mV
==============================

The retimer testbench sweeps the input from 1 to 300 mV. Every bit from 5 mV up is taken in the right cycle at the three corners, but 1 and 2 mV inputs still give errors: 13 of 144 bits at slow, 4 at typical and 8 at fast. At slow, both StrongARM outputs stall near 0.55 V after the pair drains have fallen, where the cross-coupled devices have little overdrive, so a 1 to 2 mV decision reaches the SR latch only at the flop's edge, about 500 ps after `ck`, and some bits are late. At typical and fast, every error falls on the edge slicer that fires first after an input transition. The 1.5 kohm source settles with a time constant of about 100 ps against the four slicers' gates, so that slicer sees only 0.2 to 0.4 mV of a 1 mV step at its edge, which the kick of the slicer before it (about 1 mV peak) can outweigh. Wider latch devices and a wider tail cut about 50 ps from a 2 mV decision at slow, which is not enough, and doubling the cross-coupled pairs again made it slower. These inputs lie below the kick floor, so they are open rather than fixed.
