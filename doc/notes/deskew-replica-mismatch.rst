Quadrature replica faster than the quadrature line
==================================================

With the lane's loads the replica of the quadrature line is 30 to 70 ps faster
than the line itself (bench ``deskew_qd``, schematic). The replica is driven by
the data clock buffer and sees only the phase detector flop, while the
quadrature line is driven by the deskew line's output stage and carries the
data clock buffer. The DLL makes the two delays add up to an odd number of half
periods, so the data clock lands half the difference late, 17 to 32 ps over
the corners.

This is within the 0.1 UI that the lane allows. To remove it, drive the
replica from a stage like the deskew line's output buffer and hang a dummy
clock buffer input on its output.
