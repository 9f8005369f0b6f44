Equaliser rejects the termination rail by only 11 dB
====================================================

With the project's termination and reference blocks in front of it, the
equaliser passes noise on ``vddt`` to its differential output only 11 dB below
the signal at codes 0 and 15 (eq_supply testbench, typical, schematic), where
20 dB is needed. The pad and ``vref`` both move half a volt per volt of
``vddt``, but ``hp_bias`` can only be decoupled to ``vss`` or ``vdd`` because
the cell has no ``vddt`` port. The capacitor of the matched network and the
bias resistor then pull the high-impedance ``vref`` away from the pad at high
frequency, and the direct pair amplifies the difference.

Returning one of the two ``hp_bias`` capacitors to ``vddt`` is the fix. The
cell now has a ``vddt`` port between ``vdd`` and ``vss``, and C10 returns to
it. The rejection is then 26.8, 27.4 and 19.5 dB at typical, slow and fast
(eq_supply testbench, schematic, with the 10 kohm bias resistor of the note
on the lane's reference), so fast still misses by 0.5 dB. Moving the
capacitors from ``vdd`` to ``vss`` first took the gain from ``vdd`` to the
output at code 15 from -20 dB to -42 dB.
