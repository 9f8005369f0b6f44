Crossing misplaced at the start of a search
===========================================

With a shorter code schedule, bench ``deskew`` stopped at the fast corner with
"lost the rise edge at node 4 for code 6". The search for the first rising
edge at node 5 after 15.495 ns returned 15.394 ns, although the waveform
crosses half the supply (0.63 V) at 15.506 ns. The saved points around it were
0.033 V at 15.485 ns, 0.596 V at 15.505 ns, 1.155 V at 15.525 ns and 1.235 V at
15.545 ns.

Cause
-----

``meas tran ... when ... td=`` in ngspice 45 skips the points before ``td``
and sets itself up on the first two points after it. A crossing between those
two points is counted while it sets up, but its time is interpolated from the
next pair, which lies on the flat top of the edge. The line through 1.155 V
and 1.235 V reaches 0.63 V at 15.394 ns, 112 ps before the real crossing. A
search that starts at most two time steps (40 ps here) before a crossing
therefore gets a wrong time, usually early, and nothing reports it.

The benches start such searches at a settled code step, where the phase of
the clock is arbitrary, and at the crossing of the previous node, where the
next one follows by one stage delay. The unloaded output stage of the line
can be that fast, and the error went unnoticed whenever it was small. With the
code schedule unchanged, the corrected search below moved single rise and fall
delays of bench ``deskew`` by up to 0.6 ps at typical, 0.17 ps at slow and
0.9 ps at fast (schematic), and none of the rows' figures.

Fix
---

Every search in ``bench/deskew_measure.inc`` and
``bench/deskew_qd_measure.inc`` now opens 100 ps before the time it is after.
If the first crossing it finds lies before that time, the next one is taken.
A node searched after the previous one must cross after it, or the bench
stops. The data clock and replica edges of the held codes in bench
``deskew_qd`` are found the same way. The quadrature bench gave the same
figures as before at typical and fast, and one replica delay at slow moved by
0.02 ps.
