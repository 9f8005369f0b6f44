Data moved the clock receiver's reference
=========================================

The equaliser's high-pass network returned its signal current into ``vref``.
The pad drove the high-pass capacitor, the current flowed through the
high-pass resistor into ``hp_bias``, and the matched capacitor on ``hp_ref``
and the 10 kohm bias resistor carried it on into ``vref``, which holds only
0.4 pF behind 6 kohm. PRBS7 on the data pad moved ``vref`` by about 37 mV
peak to peak and ``hp_bias`` by about 97 mV at typical, and the received clock
took 12 to 18 ps of data-dependent jitter, because the clock receiver compares
the clock pad with the same ``vref``.

Two changes keep the data out of it. ``rx_vref`` now holds two identical
filters on the clock pad, ``vref`` for the clock receiver and ``vref_eq`` for
the equaliser, so nothing of the equaliser touches the clock receiver's
reference. Inside ``rx_eq``, ``hp_bias`` no longer comes from the reference at
all. One unit current through 7.5 kohm from ``vdd`` sets it 0.15 V below the
supply, 1 pF holds it, and ``hp_ref`` returns its capacitance to ``vddt`` and
``vss`` instead of to the reference. The high-pass current now ends in
``hp_bias``, which both high-pass gates share, so its movement is common mode
to the high-pass pairs.

Bench ``vref_data`` runs the lane's front end behind the channel with PRBS7 on
the data line and every aggressor switching, and holds ``vref`` to 5 mV peak
to peak over 200 bits.

The equaliser's own reference still moves with the data. The sources of the
direct pairs follow the pad through the degeneration, and the gate-source
capacitance of the 19 reference-side devices carries that into ``vref_eq``.
Less half of ``vddt``, ``vref_eq`` moves 9.8 mV peak to peak at typical and
7.5 mV at slow (bench ``vref_data``), against 1.6 mV for ``vref``. A larger
last section on ``vref_eq`` at the same time constant, for example 1 pF behind
2.4 kohm, would lower it, and must then be checked against the settling and
the supply rejection rows.
