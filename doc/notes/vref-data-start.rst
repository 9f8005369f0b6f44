Data run started at the clock's mean
====================================

Bench ``vref_data`` reads ``vref`` over 200 bits from 50 to 150 ns. A start
closer to the running state was tried so that the window could begin at 20 ns
and the run end at 120 ns, which took 103 CPU s against 135 s for the deck as
it is (slow, side by side). It was set aside, because both rows then read far
less than they do now.

Cause
-----

The clock source is low at the start, so the operating point puts twice the
running current through the clock line. The channel's slowest skin rung
(3.4 nH across 0.24 ohm in every section, 14 ns) then carries that current into
the transient and gives it up slowly, as in the lane before its start was fixed
(note lane-line-start). The clock pad's mean, and ``vref`` with it, still
rises during the window. At slow the 10 ns mean of ``vref`` less half of
``vddt`` goes from 295.4 mV at 50 ns to 296.3 mV at 100 ns and stays there, and
the mean of ``vref`` rises by about 1 mV over the same time. Both rows are peak
to peak, so they count that drift as ripple.

Start tried
-----------

The clock source was held at half of ``vdd`` for the operating point by a
series source that falls to 0 V in the first 15 ps, and the ``.ic`` of the
filters was dropped, so that the rung currents and both filters started at
their running values. At ``t = 0`` the old clock sits near the middle of a low
half-period, so the source steps straight to its low level there. A source that
started at its mean and went high at the first edge set ``vref`` 5 mV high for
about 20 ns, because that first half-period has no low half to balance it.

With that start, a 200-bit window from 20 ns reads the same as the same window
one whole pattern later (127 ns, in which both the PRBS and the clock repeat).
At slow it also matches an old deck run to 330 ns and read from 147 to 247 ns.

Results
-------

Row figures in mV, equaliser extracted and the rest schematic. The old deck is
``signoff sim`` (typical and fast from note vref-bench-length). The other two
columns are direct ngspice runs of the same netlists, read from the saved
waveforms.

+------------------------------+---------+-----------------+-----------------+-----------------+
| Figure                       | Corner  | Old start,      | Mean start,     | Settled,        |
|                              |         | 50 to 150 ns    | 20 to 120 ns    | 127 ns later    |
+==============================+=========+=================+=================+=================+
| ``vref_pp_mv``               | typical | 2.966           | 2.633           | 2.637           |
|                              +---------+-----------------+-----------------+-----------------+
|                              | slow    | 3.034           | 2.643           | 2.643           |
|                              +---------+-----------------+-----------------+-----------------+
|                              | fast    | 2.942           | 2.803           | 2.809           |
+------------------------------+---------+-----------------+-----------------+-----------------+
| ``vref_beside_rail_pp_mv``   | typical | 1.209           | 0.412           | 0.411           |
|                              +---------+-----------------+-----------------+-----------------+
|                              | slow    | 1.265           | 0.290           | 0.290           |
|                              +---------+-----------------+-----------------+-----------------+
|                              | fast    | 1.279           | 0.637           | 0.632           |
+------------------------------+---------+-----------------+-----------------+-----------------+

The settled slow column is from the old deck's long run, and the typical and
fast ones from the mean-start runs to 250 ns. Once settled, the figures still
depend on where the window falls in the 127 ns pattern. In the long slow run,
windows that start anywhere from 100 to 230 ns read 2.51 to 2.64 mV
(``vref_pp_mv``) and 0.27 to 0.29 mV (``vref_beside_rail_pp_mv``).

The mean start moves ``vref_pp_mv`` down by 0.14 to 0.39 mV and
``vref_beside_rail_pp_mv`` by 0.64 to 0.98 mV, against a few microvolts
between time steps. A shorter run must not change what a row reads, so the
deck keeps its start and its window, and the rows keep reading part of the
clock line's settling, which errs high against their 5 mV limits. Whether the
rows should read the settled front end is a question for the rows themselves.

The deck's measure now reads exactly the 200 bits from 50 to 150 ns. It
refuses a run that stops before 150 ns or lacks ``vref``, ``vref_eq`` or
``vddt``, which the known-answer tests in ``tests/test_decks_vref.py`` cover.
