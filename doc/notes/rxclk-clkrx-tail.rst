Clock receiver tail too strong
==============================

The first clock receiver gave no output clock. Its 2u/0.26u tail at full gate drive pulled the tail node down to 0.06 V, so the 4u input pair stayed in its linear region with 0.3 V of input and the amplifier output swung only from 0.08 V to 0.67 V. The tail is now 1u/0.5u (about 100 uA), and the output swings from about 0.1 V to 1.1 V.
