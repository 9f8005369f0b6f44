Clock receiver benches and their longest step
=============================================

Bench ``clkrx_wake`` took 260 to 514 CPU s at typical, as the load of the
machine varied, and ``clkrx`` and ``clkrx_swing`` 41 to 50 s at every corner. Their longest time step of
2 ps, not the edges, set the number of time points. In ``clkrx_wake`` most of
the 85 ns is the 20 ns clock stop and the 35 ns wait after it, where
receivers 1 to 4 are disabled and nothing switches.

The longest step is now 5 ps in ``clkrx_wake`` and ``clkrx_swing``, 3 ps in
``clkrx`` and 8 ps in ``clkrx_mismatch``, which had 4 ps. ``clkrx_wake`` has
since gone to 8 ps (note rxclk-wake-step). ``clkrx`` and
``clkrx_swing`` end at 37 ns, just after cycle 36, which is the last edge that
they time. The figures below are from ``signoff sim`` on the schematic.

+---------------------------------+---------+-------------------+-------------------+
| Figure                          | Corner  | Old step          | New step          |
+=================================+=========+===================+===================+
| ``clkrx_duty_ps``               | typical | -1.520            | -1.505            |
|                                 +---------+-------------------+-------------------+
|                                 | slow    | 6.218             | 6.228             |
|                                 +---------+-------------------+-------------------+
|                                 | fast    | -8.315            | -8.290            |
+---------------------------------+---------+-------------------+-------------------+
| ``clkrx_swing_duty_ps``         | typical | 14.645            | 14.602            |
|                                 +---------+-------------------+-------------------+
|                                 | slow    | 37.675            | 37.685            |
|                                 +---------+-------------------+-------------------+
|                                 | fast    | 4.205             | 4.190             |
+---------------------------------+---------+-------------------+-------------------+
| ``clkrx_mismatch_duty_ps``,     | typical | 15.635            | 15.560            |
| nominal sample                  |         |                   |                   |
+---------------------------------+---------+-------------------+-------------------+
| ``clkrx_min_pulse_ps``          | typical | 492.52            | 492.57            |
|                                 +---------+-------------------+-------------------+
|                                 | slow    | 490.87            | 490.83            |
|                                 +---------+-------------------+-------------------+
|                                 | fast    | 491.72            | 491.79            |
+---------------------------------+---------+-------------------+-------------------+

``clkrx_lost_cycles`` stays 0 at every corner, and at typical no pulse of
``clkrx_wake`` moves by more than 0.06 ps. The pulse of the receiver left
enabled across the stop (``clkrx_resume_min_pulse_ps``) moves by up to
0.3 ps, and ``clkrx_wake_vref_error_mv`` by 0.04 mV.

A longer step moves the duty further. At typical, ``clkrx`` reads -1.53,
-1.52, -1.48 and -1.39 ps with longest steps of 1, 2, 5 and 10 ps, so it
keeps 3 ps. A 4 ps step at fast stopped ``clkrx`` with "Timestep too small"
at 32.7 ns, so you must run every corner after you change a step in these
decks.

The duty cannot be timed at earlier cycles. At typical the duty of single
cycles still drifts by 0.015 ps a cycle at cycle 30 (from -0.26 ps at cycle
11 to -1.49 ps at cycle 30), while the slowest section of ``rx_vref`` settles.
A start with the clock source held at its mean level for the operating point
did no better, because ``vref`` then began 7 mV above the pad's mean.

CPU seconds (user and system) of ``signoff sim`` at one corner:

========================  ===============  ===============  ===============
Bench                     typical          slow             fast
========================  ===============  ===============  ===============
``clkrx_wake``            514 to 134       493 to 129       421 to 136
``clkrx``                 45 to 29         48 to 27         48 to 22
``clkrx_swing``           50 to 22         48 to 17         46 to 17
``clkrx_mismatch``        16.6 to 8.2
========================  ===============  ===============  ===============

The old runs shared the machine with more runs than the new ones, which
inflates their CPU time. Run directly with ngspice one after the other at
typical, the old and new decks took 262 and 114 s (``clkrx_wake``), 42 and
25 s (``clkrx``) and 41 and 15 s (``clkrx_swing``).

The ``clkrx_mismatch`` line is one run without mismatch (``--samples 0``).
Its 30 mismatch samples now take 190 CPU s together and give 139.7 ps at
three standard deviations (mean 21.4 ps, standard deviation 39.4 ps). The old
deck's samples were not run again, and the README gives 140 ps for them.
