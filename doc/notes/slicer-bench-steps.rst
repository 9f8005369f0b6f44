Slicer benches held to 2 ps steps
=================================

The ``slicer`` bench took 18 to 22 CPU seconds a run, and it runs at three
corners and for 30 mismatch samples at typical. The ``retimer`` bench took 154
to 160 CPU seconds at each corner. Both gave their transients a print step of
2 ps and no longest step, and ngspice then takes the print step as the longest
step. Each 2.15 ns offset run took 1,119 points and rejected none, so the step
limit, not the circuit, set the cost.

Each transient now sets its own longest step and keeps the 2 ps print step:

.. list-table::
   :header-rows: 1

   * - Transient
     - Longest step
   * - Resolution cycles of ``slicer``
     - 5 ps
   * - Each of the eight offset runs
     - 10 ps
   * - ``retimer``, all 46.2 ns
     - 5 ps

The retimer still reads its bits and the kick from a 2 ps grid. With 10 ps
steps it lost no bit either, but the kick moved by 18 uV at slow, so 5 ps was
kept.

Offset
------

The offset of a sample is the middle of the last interval of an eight-step
bisection, so it can only move in steps of 0.5 mV. To see smaller movements,
you search further. Six mismatch samples (seeds 1 to 6 of the row) searched to
8 uV gave thresholds within 8 uV of those with 2 ps steps when the step was
5 ps, within 31 uV at 10 ps and within 70 uV at 20 ps. Without mismatch the
threshold did not move at all with steps of up to 40 ps.

The other 24 samples of the row were searched again with 10 ps steps, to 8 uV
inside their last interval, and the 13 with a threshold within 100 uV of an
interval boundary were searched with 2 ps steps as well. Their thresholds moved
by up to 55 uV, and one sample (seed 15) crossed a boundary, from 4.465 mV with
2 ps steps to 4.512 mV with 10 ps. It now reads 4.75 mV instead of 4.25 mV. The
others read as before, and the rest lie at least 105 uV from a boundary. That
sample alone moves the sigma from 5.530 to 5.543 mV, well inside the 0.5 mV
resolution of each sample.

Results
-------

Figures come from ``signoff sim signoff/ottra.toml BENCH --corner CORNER``
on the schematic. The sigma before the change is the value of the last
clean-clone CI run, which the 30 offsets above give again with seed 15 at
4.25 mV. The whole sample set was run once, with the new steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 2 ps steps
     - New steps
   * - Resolution of 25 mV (ps)
     - typical, slow, fast
     - 242.20, 330.71, 183.75
     - 242.11, 330.65, 183.57
   * - Offset sigma, 30 samples (mV)
     - typical
     - 5.530
     - 5.543
   * - Offset without mismatch (mV)
     - typical, slow, fast
     - -0.25 at each
     - -0.25 at each
   * - Retimer bits lost, 5 to 300 mV and 1 to 2 mV
     - typical, slow, fast
     - 0 and 0 at each
     - 0 and 0 at each
   * - Kick (mV)
     - typical, slow, fast
     - 1.9093, 1.3782, 1.6501
     - 1.9094, 1.3780, 1.6474

CPU time is user plus system time of the whole ``signoff sim`` command on the
shared 8-core machine. The runs with 2 ps steps were made while the machine was
busier (wall time well above CPU time), which can add some tens of percent, so
the retimer's point count is given as well.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - CPU before (s)
     - CPU after (s)
   * - ``slicer``, one run
     - typical, slow, fast
     - 21.7, 20.8, 17.7
     - 8.5, 8.2, 7.7
   * - ``slicer``, one run and 30 samples
     - typical
     - about 570 (two samples run alone took 18.3 and 18.5)
     - 207.3
   * - ``retimer``
     - typical, slow, fast
     - 159.7, 155.3, 153.9
     - 70.5, 68.7, 60.7
   * - ``retimer`` points
     - every corner
     - at least 23,100
     - 10,629

Kick window
-----------

The ``retimer`` bench held +10 mV and then -10 mV for four cycles each and read
the kick over the last three cycles of each. The peak comes from the first
cycle read at +10 mV, 1 ns after the 300 mV steps end. At slow it reached
1.378 mV there, against 0.50 to 0.61 mV in every later cycle of either
polarity. Each polarity is now held for two cycles and read over the second,
so the run ends at 42.2 ns instead of 46.2 ns. The cycles before the peak are
the same as before, so the figure does not move at any corner, and the bits
checked are the same 144.

=====================================  ===========================  ===========================
Figure                                 Before, typical, slow, fast  After, typical, slow, fast
=====================================  ===========================  ===========================
Kick (mV)                              1.9094, 1.3780, 1.6474       1.9094, 1.3780, 1.6474
Bits lost, 5 to 300 mV and 1 to 2 mV   0 and 0 of 144 at each       0 and 0 of 144 at each
=====================================  ===========================  ===========================

The figures come from ``signoff sim signoff/ottra.toml retimer --corner
CORNER`` on the schematic, before at slow and, at typical and fast, from the
table above. The cycle peaks come from a copy of the slow deck that wrote
``inp - inn``.

A copy of the slow deck before and after, run straight in ngspice one after the
other on the shared machine, took 46.2 and 40.1 CPU s (10,629 and 9,709 time
points). The whole ``signoff sim`` command took 35.5 s before, on a quieter
machine, and 36.6, 41.1 and 40.7 s after at typical, slow and fast.
