Equaliser idle current decayed slowly
=====================================

With the enable moved into ``rx_bias``, the first cut only turned off the PMOS
output that feeds the equaliser. Its mirror gates then discharged through the
equaliser's own diode, whose current falls off exponentially as the gate
drops, and 80 ns after ``en`` fell the cell still drew 1.2 uA (eq_step
testbench, typical, schematic), over the 1 uA row.

``rx_bias`` now pulls ``iref_eq`` and ``iref_clk`` to ``vss`` in idle with
small NMOS switches on an inverted ``en``. The idle current is 0.08 uA at
typical, and the equaliser's output common mode is back within 10 mV 6.8 ns
after ``en`` rises.
