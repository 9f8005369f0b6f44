High-pass current moved the reference
=====================================

The high-pass resistor first returned to ``vref``. The pad drives the
high-pass capacitor from 25 ohm, so its current at 1 GHz flowed into ``vref``
and moved it with the signal. With the sixteen cells of the AC testbench on
one reference, code 0 showed 4.8 dB of loss at 1 GHz instead of a flat
response. Both high-pass resistors now return to a local node ``hp_bias``,
fed from ``vref`` through about 100 kohm and held by 1 pF to ``vss``.
Because ``hp`` and ``hp_ref`` see the same node, what is left of its ripple
cancels between the two gates of the high-pass pair. Each testbench cell also
has its own reference filter.
