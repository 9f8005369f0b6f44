Code bits of the DLL bench
==========================

Bench ``deskew_qd`` drove its 128 code bits through the kit's ``rppd``
resistors, each 0.5 um by 1.7 um. The bits only hold their levels while an
edge is timed, yet the model cost about a tenth of the bench's CPU. The bits
now go through ideal 1 kohm resistors, as in bench ``deskew``. The clock
source and the slicers' common mode and difference keep their ``rppd``
resistors, because those shape the clock driver's gate and the slicers'
inputs.

Each transient also ends at its last reading. The sweep stops at 45.25 ns
instead of 45.5 ns, just after the detector is read for code 128. A held code
stops at 7.7 ns instead of 8 ns, because its detector is read 450 ps after the
first replica edge past 6.2 ns, so at most at 7.65 ns. A reading past the end
of a run fails its measure, and the bench stops.

.. list-table:: Bench ``deskew_qd`` before and after, schematic
   :header-rows: 1

   * - Corner
     - Largest rise minus fall
     - CKD from the ideal point
     - Lock codes
   * - typical
     - 9.65 and 9.65 ps
     - -5.173 and -5.171 ps
     - 66 and 67
   * - slow
     - 24.00 and 23.98 ps
     - 4.379 and 4.377 ps
     - 18 and 19
   * - fast
     - 7.01 and 7.02 ps
     - 0.582 and 0.585 ps
     - 44 and 45

At typical and slow every swept delay and every held CKD position stayed
within 0.02 ps. At fast the sweep took other time points up to code 48, and
single delays of codes 0, 16 and 48 moved by up to 0.39 ps, which is the
bench's own noise. The detector's offset moved by 0.4 ps at typical, because
the replica edge of held code 67 moved by 0.8 ps against CKEB. No detector
decision changed.

Whole runs of the same deck differed by up to 20% in CPU with the load of the
machine. Two whole runs of each deck at slow, in turn, took 193 and 159 s
before and 170 and 187 s after, which cannot resolve the change. The
resistors were therefore compared on the first 12 ns of the sweep at typical,
run in turn with the old deck five times. The ideal resistors took 0.72 to
1.05 of the old CPU, and 0.89 of it over all five pairs, with the same 760
time points and 0.6% fewer Newton iterations. The shorter runs save 15 of
the sweep's 2868 time points at slow and 19 of the 503 of each held code.

Attempts left out
-----------------

Holding each code by altering the 128 bit sources in place, instead of
``alterparam`` and ``reset``, saved the parse of the deck, about 4 s of each
held code at slow. The operating point of the first held code was then found
from the sweep's last state. At typical that moved its CKD position from
248.82 to 248.37 ps and the row's figure from -5.17 to -5.40 ps, so the
bench still resets.

Taking the held codes' edges earlier does not pay. At slow with code 18 held,
the CKD position and the replica's lead on CKEB still drift by about 0.25 ps
and 1 ps for each nanosecond at 6 ns. The cycle after 5.2 ns gave 248.16 ps
and 99.8 ps against 247.93 ps and 100.8 ps after 6.2 ns.

A shorter warm-up moves code 0. At slow the line's rise minus fall at code 0
was 13.1 ps from the first edges after 2.25 ns and 11.9 ps after 3.25 ns,
against 11.3 ps after 4.25 ns.

The sweep's 4.5 ns hold cannot shrink either. The detector reading of a code
is valid only when an edge has gone from CKE through both lines after the step
has settled, so the hold must cover the settling, a clock period, the
quadrature line, the replica, the detector flop and the 0.3 ns before the
next step. At typical, code 80 lies just above the first lock, and its two
lines take 2.70 ns, so it needs about 4.4 ns.
