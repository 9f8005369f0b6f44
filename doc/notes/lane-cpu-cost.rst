Transistor lane costs several CPU seconds a bit
===============================================

The first 20-bit lane (``make lane-cost``, typical, rounded up to three 8-bit
words, 24 bits in all) took 7.35 CPU seconds a bit with ngspice's longest time
step at 4 ps, against the one second a bit that the plan assumed. The lane
holds about 1,500 MOS devices, a third of them in the three delay lines, and
its clocks and data toggle on every 500 ps, so the step stays short.

KLU would not find the operating point of the lane, so Sparse 1.3 stays. With
the longest step raised to 10 ps the same run took 4.1 CPU seconds a bit, and
the combiner output moved by 2.4 mV at most against the 4 ps run; 20 ps saved
only 12% more. The lane bench therefore uses 10 ps. It powers up from zero,
because ngspice found no operating point at the slow corner, and so it takes
140 bits of start-up for ``vref`` and the equaliser's bias node to settle,
then 136 bits and 24 bits of margin for the pipeline's latency: a corner
simulates 304 bits, about 25 CPU minutes, and compares about 150.

The bench later moved to a 20 ps step, and to KLU once it no longer looked for
an operating point. Note lane-cpu-profile gives where the time goes now.
