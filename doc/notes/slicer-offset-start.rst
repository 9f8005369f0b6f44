Slicer offset runs, shorter and started from gmin stepping
==========================================================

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
gave the same offsets for the nominal run and all 30 samples, but it was not
kept either. Near its threshold (seed 27 at 9.5 mV) ``lq`` was still rising
through 0.69 V at 1.75 ns, only 0.09 V above the level that decides.

Kept
----

Each run now ends at 1.95 ns and reads ``lq`` at 1.9 ns, 0.3 ns before the
third edge, where every read of the nominal run and the 30 samples lay within
0.1 V of a rail. Every operating point now starts from gmin stepping
(``.option noopiter`` in the netlist, so that it holds across ``reset``).
Plain Newton iterations spent their limit of 100 before gmin stepping took
over, so each operating point took 158 iterations, and with the option it
takes about 57 and finds the same solution. A nominal run at typical now
takes 9,133 instead of 10,522 iterations.

Figures come from ``signoff sim signoff/ottra.toml slicer --corner CORNER
-j 1`` on the schematic. The offsets of all 30 samples and the resolution of
each sample are the same to the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - Resolution of 25 mV (ps)
     - typical, slow, fast
     - 242.109, 330.655, 183.57
     - 242.109, 330.655, 183.572
   * - Offset sigma, 30 samples (mV)
     - typical
     - 5.543065
     - 5.543065
   * - Offset without mismatch (mV)
     - typical, slow, fast
     - -0.25 at each
     - -0.25 at each
   * - CPU of the nominal run and 30 samples (s)
     - typical
     - 156.4
     - 148.2

The CPU figures are single runs on the shared machine, whose load moves them
by 10 to 15%, so the iteration count is the firmer measure of the cut.
