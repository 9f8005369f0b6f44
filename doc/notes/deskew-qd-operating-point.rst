Operating point of the DLL bench
================================

Bench ``deskew_qd`` solves three operating points, one for the code sweep and
one for each held code. At every corner the direct iteration, dynamic gmin
stepping and true gmin stepping all failed on the deck's latches before
source stepping found the point. Each operating point took 82 CPU s at
typical on a busy machine, of which source stepping alone needed 5 s, so up
to half of the bench's 480 CPU s went into them.

The deck now sets ``.option gminsteps=0 noopiter``, so ngspice goes straight to
source stepping. The point it finds differs from the old one only in the
output of one retiming flop (``re0``), which the first CKD edge overwrites.
Every figure and code delay of the bench came out as before to the last
printed digit at typical and fast, and at slow two single delays moved by
0.001 ps (schematic).

KLU instead of Sparse saved only part of the matrix factor and solve time,
about 4% of a run, and moved single delays at code 0, taken 4 ns after the
operating point, by up to 0.3 ps at typical. The bench keeps Sparse.
