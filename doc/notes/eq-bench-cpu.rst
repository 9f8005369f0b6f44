Equaliser benches spent their CPU away from their figures
==========================================================

With the extracted ``rx_eq`` in them, bench ``ctle`` took 141 CPU s at slow,
``eq_step`` 266 to 283 s a corner and ``eq_linearity`` 125 s at slow
(``signoff sim signoff/ottra.toml BENCH --corner CORNER``, extracted
equaliser). Little of that went into the figures. ngspice spent about 0.9 s
expanding and parsing each copy of the equaliser's case, 15 s for the sixteen
copies of ``ctle``. Plain Newton iterations never found the operating point of
any of these decks, so each operating point spent 100 iterations before gmin
stepping began, and ``ctle`` found its operating point twice because ``ac``
repeats it. ``eq_step`` held its step at 25 ps for all of its 200 ns, and
``eq_linearity`` held 5 ps for 9 ns, the first 4 ns of it at the operating
point.

Every bench now starts its operating point from gmin stepping (``option
noopiter``), which gave the same solution to the printed digits. The transient
decks and ``eq_supply`` also use KLU, as the model's decks do. ``ctle`` keeps
one equaliser and raises its code pins one at a time, with an operating point
and an AC sweep of one point a decade at each code. ``eq_supply`` keeps two
equalisers on shared ideal rails and drivers, and moves the AC from the driver
to ``vddt`` and then to ``vdd``. ``eq_linearity`` starts its bit 0.5 ns after
the operating point and runs the same 3.5 ns of response on steps of up to
10 ps. ``eq_step`` lets its step grow to 100 ps and still reads its eye on the
25 ps grid.

=================  =========  ==========  =========
Bench              Corner     CPU before  CPU after
=================  =========  ==========  =========
``ctle``           slow       141 s       15 s
``eq_step``        typical    266 s       85 s
``eq_step``        slow       269 s       79 s
``eq_step``        fast       283 s       84 s
``eq_linearity``   slow       125 s       33 s
``eq_supply``      typical    16 s        9 s
``eq_supply``      slow       16 s        9 s
``eq_supply``      fast       18 s        9 s
``eq_units``       typical    8.6 s       7.1 s
=================  =========  ==========  =========

The times include signoff's own start of about 4 s, and ``eq_units`` is one
sample (its 30 samples took 91 CPU s after the change). Bench ``ctle`` in
``signoff/rx_eq.toml`` went from 114 to 14 CPU s at slow. ``ctle``,
``eq_supply`` and ``eq_units`` give the same figures to at least five digits.
``eq_linearity`` moved by 0.003 percentage points at most, against 0.001 when
its old step was halved. In ``eq_step`` the output common mode moved by 22 uV
at most, the idle current by 0.07 nA and the wake by 2.4 ps, while its eye,
which no row reads, moved by up to 4.4 mV. A 250 ps step took another third
off the run but moved the common mode by 51 uV and the wake by 6 ps at
typical.

Note that the idle current is still falling when ``eq_step`` reads it
74 to 84 ns after ``en`` falls (0.20 uA ten nanoseconds earlier at typical),
so the figure depends on the state that idle starts from. Running idle and
wake on their own from an operating point with the line settled, in place of
after the PRBS, raised it by 0.8% at typical, so they stay in the same run.

Windows of eq_step
------------------

``eq_step`` keeps its 200 ns, because each of its windows sets a row. The
common mode is averaged over one PRBS7 period (5 to 64 ns). The idle current
is averaged 74 to 84 ns after ``en`` falls, and it is still falling there. At
slow, extracted, the supply current of code 0, averaged over two steps, falls
from 0.26 uA at 140 ns to 0.22 uA at 150 ns, so an earlier window would read a
higher current and a later one a lower. Note that with 100 ps steps in idle
the current alternates between about 0.17 and 0.35 uA from one point to the
next, and only its average is meaningful.

The wake is timed against the common mode averaged over the last 10 ns, and
that average still moves by 0.2 to 1.5 mV from 180 to 190 ns to 190 to 200 ns.
Ending the run at 190 ns, with the final value taken from 180 to 190 ns, moved
the wake of codes 0, 8 and 15 from 14.199, 13.546 and 12.533 ns to 14.160,
13.670 and 12.708 ns at slow, against the 2.4 ps that the step size moves it.
The figures come from a copy of the slow deck that also wrote the common mode
and the supply currents (2,538 time points, 846 of them in idle).
