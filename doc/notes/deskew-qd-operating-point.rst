Operating point of the DLL bench
================================

Bench ``deskew_qd`` took 480 CPU seconds at typical, 420 at slow and 515 at
fast, and about half of it went into its three operating points (the code
sweep and two held codes). At every corner the direct iteration, dynamic gmin
stepping and true gmin stepping all failed on the deck's latches before source
stepping found the point. Each operating point took 82 s at typical, of which
source stepping alone needed 5 s.

The deck now sets ``.option gminsteps=0 noopiter``, so ngspice goes straight to
source stepping. The point it finds differs from the old one only in the
output of one retiming flop (``re0``), which the first CKD edge overwrites.
With this option alone, every figure and code delay of the bench at typical
came out as before to the last printed digit, and the run took 295 CPU s.

KLU then took the run to 262 CPU s at typical. The rows' figures moved by
less than 0.01 ps. Single delays at code 0, taken 4 ns after the operating
point, moved by up to 0.3 ps at typical, and the replica's delays by 0.1 ps.
The option is set in this deck and in bench ``deskew`` alone, because KLU
breaks ``.noise`` and can miss an HBT operating point.
