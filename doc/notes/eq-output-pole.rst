Equaliser output pole below 1 GHz on the real slicers
====================================================

Every bench with ``rx_eq`` in it loaded its outputs with 20 fF for the slicers
and 10 fF of wire, and bench ``ctle`` gave 6.33 dB of peaking at code 15 at
slow on the extracted block. The lane hangs four ``rx_slicer`` on the
combiner, and their input pairs and neutralising devices present about 74 fF a
side (an AC probe of the output at 1 GHz read 177 fF with them and 93 fF
without). With 2.0 kohm of load and the block's own 53 to 65 fF of output
wiring, the output pole fell to about 480 MHz, and ``ctle`` on the slicers gave
4.09 dB at code 15 and -6.98 dB at code 0 at slow, extracted (6.49 dB on the
schematic). Bench ``eq_supply`` fell to 19.66 dB at slow on the same load,
because the signal lost its gain at high frequency while the supply paths did
not.

The benches now take the load from ``bench/eq_load.inc``, which holds the four
slicer lines of ``rx_lane`` and a 10 fF wire estimate a side, two slicers held
evaluating and two in precharge. ``rx_lane`` and the model's pulse deck carry
the same wire.

The combiner was scaled by two in current at the same swing. Every input pair
and steering switch is a two-finger device about one shared drain, every
mirror output has twice the fingers, and every resistor of the current path
is half as long, so the operating point, the DC gain and the output common
mode are unchanged and the load is 1.0 kohm. The shared drain keeps the
output's junction capacitance at that of one finger. Scaling the current
alone, with the pairs and tails as they were, left the tail mirrors at
0.14 V of drain voltage at slow, under their saturation voltage, and cost
1.4 dB of DC gain.

Peaking at slow, bench ``ctle``, in dB:

===================================================  =======  ======  ===========
Case                                                 Code 15  Code 0  Least step
===================================================  =======  ======  ===========
Before, extracted, 20 fF and 10 fF a side            6.33     -4.59   0.30
Before, extracted, the lane's slicers                4.09     -6.98   0.31
Before, schematic, the lane's slicers                6.49     -4.85   0.31
Scaled, old layout's extraction, the lane's slicers  7.34     -3.45   0.29
Scaled, schematic, the lane's slicers                8.66     -2.27   0.29
Scaled, redrawn and extracted, the lane's slicers    7.71     -3.13   0.29
===================================================  =======  ======  ===========

The old layout's row is the scaled circuit on the old extraction's wiring,
with its devices and resistors edited in the extracted netlist. The redrawn
layout (note layout-rx_eq-scaled) takes the output tracks off the inputs and
gives the outputs 36 fF each. The equaliser now draws about 0.85 mA instead of
0.45 mA, about 0.24 pJ/bit more at typical.
