Code-dependent duty error of the delay lines
============================================

The first ``rx_dly`` gave bits 0 to 7 of each group of 16 to the first
inverter of stages 0 to 7 and bits 8 to 15 to the second. At codes 8, 24 and
so on, eight more units sat on first inverters than on second ones. The first
inverter carries the falling edge of a rising clock and the second its rising
edge, so the imbalance moved rise against fall: rise minus fall of the
quadrature line went 2.8, 14.7 and 2.2 ps at codes 0, 8 and 16 at slow, and the
deskew line's largest duty error was 18.1 ps at slow (bench ``deskew``).

The odd stages now take the first eight bits of each group on their second
inverter and the last eight on their first. At any code the units on first and
second inverters differ by at most one, and every stage still takes bit j for
j mod 8, so the code steps and the range are unchanged. The one-unit ripple is
about 3 ps at slow.

What remained grew with the code and did not alternate: rise minus fall
reached -12 ps at code 128 at slow, where both nodes of every stage carry equal
loads, so the largest duty error at slow was still 14.0 ps. The stages cancel
each other, but the first inverter sees the driver's edges and the output
stage's first inverter sees loaded edges, and the pull-up and the pull-down
respond to those edges differently. A wider nmos (1.8 um) made it -19.9 ps, and
a narrower one (1.2 um) lost the clock at code 126 at slow. The pmos of both
inverters is now 3.8 um, with the nmos at 1.5 um, and the largest duty error at
slow is 6.2 ps (bench ``deskew``).

The quadrature line, driven by the edge clock buffer and loaded by the data
clock buffer in bench ``deskew_qd``, still shows 24.1 ps at code 128 at slow
(8.7 ps at typical, 5.7 ps at fast). About 10 ps of it is there at code 0 and
does not appear in bench ``deskew``, whose driver and load are lighter. It
comes from the edge clock buffer's slow edges (note deskew-qd-duty-slow).
