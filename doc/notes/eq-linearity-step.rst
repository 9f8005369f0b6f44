Equaliser linearity bench on 15 ps steps
========================================

Bench ``eq_linearity`` held its longest step at 10 ps (note eq-bench-cpu), and
that step set 421 of its time points at slow. Its transient took 16.5 of the
23 CPU s of an ngspice run, and expanding and parsing the six extracted
equalisers most of the rest. The longest step is now 15 ps, which gives 288
points and 681 instead of 962 transient iterations, and the response is still
read on the 5 ps grid. ``signoff sim`` took 26.5 CPU s before and 23.2 s after
at slow.

The row's figure moves by 0.0015 percentage points at slow, and no code moves
by more than 0.003 at any corner, which is what the change from 5 to 10 ps
moved it. The peaks of the full-swing responses move by 0.4 mV at most. With
20 ps steps the figure at slow moved by 0.0006, but code 15 moved by 0.007,
so that step was not kept.

Figures come from ``signoff sim signoff/ottra.toml eq_linearity --corner
CORNER -j 1`` with the extracted equaliser. The 10 ps figures at typical and
fast come from the same decks run with ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 10 ps steps
     - 15 ps steps
   * - ``linearity_error_pct`` (code 0, the worst)
     - slow, typical, fast
     - 7.5094, 9.8071, 13.3432
     - 7.5108, 9.8091, 13.3463
   * - Code 8 (%)
     - slow, typical, fast
     - 2.6629, 3.8849, 5.4513
     - 2.6638, 3.8866, 5.4485
   * - Code 15 (%)
     - slow, typical, fast
     - 3.2803, 2.5403, 2.1108
     - 3.2807, 2.5406, 2.1116
