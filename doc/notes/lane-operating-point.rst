No operating point for the lane at the slow corner
==================================================

At the slow corner ngspice could not find the lane's operating point: gmin
stepping, source stepping and the transient operating point all failed, with
the package inductor's node named as the trouble. The typical and fast corners
converged only after gmin stepping. The lane holds many bistable nodes
(latches, flops and dividers), and KLU did no better.

The lane bench now skips the operating point: the board supplies, the code
levels and the enable ramp from zero over 2 ns, and the dividers' reset is
released at 10 ns. This is also how the lane starts in use. ``vref`` and the
equaliser's bias node then rise from zero, so the start-up is 140 bits.
