Equaliser rejected vddt by less than 20 dB at fast
==================================================

The pads move with ``vddt`` by the share that the termination leaves them
against the driver's impedance. At fast the rppd termination is about 46 ohm
against the testbench's 50 ohm driver, so the pads moved 0.526 V per volt of
``vddt`` above 100 MHz, while the reference, whose capacitors were split
equally between ``vddt`` and ``vss``, moved only 0.476 V, because the bodies of
its rppd load it towards ``vss``. The difference of 0.05 V against a signal of
0.47 V left 19 dB at codes 0 and 15 (eq_supply testbench, fast, schematic).

Three arrangements were tried before the fix.

+---------------------------------------------------------------+---------+------+------+
| Arrangement                                                   | Typical | Slow | Fast |
+===============================================================+=========+======+======+
| ``hp_bias`` from ``vref``, capacitors split equally           | 26.8    | 27.4 | 19.5 |
+---------------------------------------------------------------+---------+------+------+
| midpoint tap, reference split 3 to 1 in equal units           | 20.6    | 18.8 | 19.0 |
+---------------------------------------------------------------+---------+------+------+
| own reference ``vref_eq`` split equally, ``hp_bias`` from vdd | 25.8    | 23.0 | 18.9 |
+---------------------------------------------------------------+---------+------+------+
| ``vref_eq`` with 3% more area on the ``vddt`` side            | 26.0    | 22.5 | 22.0 |
+---------------------------------------------------------------+---------+------+------+

The figures are the worse of codes 0 and 15 and of ``vddt`` and ``vdd``, in
dB. Every capacitor of ``vref_eq`` now has 3% more area on the ``vddt`` side
than on the ``vss`` side, which puts its share between those of the pads at
the slow and the fast corner. A larger shift helps fast and costs slow (5%
gave 17.2 dB at slow), and moving the matched high-pass capacitor the same way
lost 2 dB at slow at code 15, so that capacitor stays split equally. Note that
the margin depends on the far driver's impedance, which the testbench fixes
at 50 ohm.
