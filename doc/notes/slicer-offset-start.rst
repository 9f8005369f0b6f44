Slicer offset search started from a held latch
==============================================

Each of the eight offset runs of bench ``slicer`` takes 2.15 ns. Its first
cycle only decides -40 mV to leave a 0 in the SR latch, and the level under
test is decided at the second clock edge. At typical one run takes about 260
time points and 160 Newton iterations for its operating point, and the offset
search is about two thirds of a sample's CPU time. The resolution cycles take
most of the rest.

A start with ``lq`` held at 0 and ``lqb`` at the supply for the operating
point, the level under test applied from the start and decided at the first
edge, needs 1.15 ns a run and would have cut a sample's CPU by about a third.
It was not kept, because the threshold moves. Four samples and the nominal
run were searched in 14 halvings (to 8 uV) both ways at typical.

.. list-table::
   :header-rows: 1

   * - Run
     - After a -40 mV cycle
     - From the held latch
   * - Nominal
     - -0.082 mV
     - -0.082 mV
   * - Seed 1
     - -5.652 mV
     - -5.582 mV
   * - Seed 3
     - -10.301 mV
     - -10.277 mV
   * - Seed 15
     - 4.512 mV
     - 4.355 mV
   * - Seed 26
     - 12.106 mV
     - 12.129 mV

Seed 15 moves by 156 uV and crosses the 4.5 mV boundary of the eight-step
search, which is three times what a change of the longest step from 2 to
10 ps moved any sample (note slicer-bench-steps). A real decision leaves an
imbalance of ``sn`` and ``rn`` at the next edge (note slicer-decision-memory),
and an operating point with the latch held probably leaves none, so the
-40 mV cycle stays.

Ending each run at 1.8 ns and reading ``lq`` at 1.75 ns, as ``ck`` falls,
gave the same offsets for the nominal run and all 30 samples and cut the
samples' CPU from 156 to 140 s. It was not kept either. Near its threshold
(seed 27 at 9.5 mV) ``lq`` was still rising through 0.69 V at 1.75 ns, only
0.09 V above the level that decides, where the read at 2.1 ns finds it at the
rail. A read at 1.9 ns would save under a tenth of a sample.

With ``option noopiter`` the first operating point of the nominal run took
57 Newton iterations instead of 158 and gave the same solution and offset.
Over the nine operating points of a sample that saves about 900 of 10,500
iterations, under a tenth, so the deck is left as it was.
