Reference settling with a filter inside the clock receiver
==========================================================

The kick of the clock receiver's input pair put 1.06 to 2.04 mV of 1 GHz
ripple on ``vref`` (vref bench, schematic), over the 1 mV row. The gate of
``M2`` now takes its reference from ``vref_in``, behind a 12 kohm rppd and
two cap_cmim of 24 fF, one to ``vdd`` and one to ``vss``, inside
``rx_clkrx``. The kick now lands on ``vref_in`` and only a small part of it
reaches the shared ``vref``.

The first version of this filter had 0.2 pF on each side, a time constant of
about 5 ns. It held the ripple on ``vref`` to 0.33 mV at slow and 0.79 mV at
fast, but ``vref`` then settled in 69.8 ns at slow and 50.8 ns at fast
against the 40 ns row. The charge of the local capacitors has to come through
the whole filter of ``rx_vref``, about 8 kohm, so they added a slow pole to
``vref`` itself. With 24 fF on each side the settling at slow was still
41.3 ns, because the filter had been sized to meet that row with 0.2 ns to
spare.

The capacitors of the last section of ``rx_vref`` (``C5`` and ``C6``) are
therefore 10.8 um square instead of 11.5 um, so that they and the receiver's
own capacitors hold the same charge as before. The ripple that the pad itself
leaves on ``vref`` grows by a few percent, which the row can take.

================  ==============  ==============  ==============
vref bench        typical         slow            fast
================  ==============  ==============  ==============
Settling, vref    32.8 ns         39.3 ns         26.9 ns
Ripple, vref      0.27 mV         0.11 mV         0.62 mV
Settling, row     32.9 ns         39.8 ns         27.7 ns
Ripple, row       0.41 mV         0.22 mV         0.78 mV
================  ==============  ==============  ==============

The row figures are the worse of ``vref`` and ``vref_eq``, and
``vref_eq`` now sets both. Note that the margin on settling at slow is still
0.2 ns, so any load that you add to ``vref`` must come with the same trim.
