MOS gate units in the delay lines
=================================

The first MOS units were NMOS gate capacitors with their gate on the line's
node, source and drain on a plate that a 0.3 um switch pulled to ``vss``. With
the switch open the plate floated, and its level came from the operating point
alone, so the code-0 duty error changed with the unit's size in a way that did
not follow the size (1.7 ps with 0.26 um gates, 9.5 ps with 0.28 um, at fast).
A 0.3 um PMOS that held the plate at ``vdd`` while off made the off state
defined (844 ps at fast, 4 ps duty error), but a line then held six
transistors for each old one, and bench ``deskew`` took 558 CPU seconds at fast
instead of 92.

PMOS gate capacitors whose source and drain sit on the code bit itself need no
switch and no plate (note deskew-range-fast), and bench ``deskew`` takes about
155 CPU seconds a corner with them. A code bit then carries the channel current
of its units on every clock edge. With the same stage in the quadrature line
and its replica, whose bits are shared and driven through 1 kohm in bench
``deskew_qd``, the edges of one line moved the bits under the other. Rise minus
fall of the quadrature line jumped between -23.9 and 31.7 ps from one code to
the next at typical, and the replica moved 17 ps either side of the line. Only
a line whose bits serve no other line can use these units, and each such line
needs its own bit drivers.
