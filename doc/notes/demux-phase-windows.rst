Demultiplexer phase bench kept at 72 ns
=======================================

Bench ``demux_phase`` releases the dividers four times, once for each relative
phase of the two divider chains, and reads the setup and hold of all sixteen
outputs to the falling edge of the 250 MHz clock that takes them. It runs four
runs of 18 ns in one transient, each read from 6 ns to its end. Two ways of
shortening it were tried, and neither saved CPU time, so the bench is left as
it was. The measurement now fails when the transient stops before 72 ns.

Coverage of the pattern
-----------------------

The slicer streams carry 110, so each output repeats every three words and
changes in only two of them. The first words after a release still hold bits
from before the reset, so a window of 12 ns sees one or two changes of each
output, and not always one of each direction. At slow, ``rxd0`` rises in all
four runs and its fall is never measured, and nine other outputs are seen one
way only in at least one run. Outputs change up to 23 ps apart on their rising
and falling edges (``rxd4`` 343 and 366 ps after ``rxclk`` at slow).

The missing fall of ``rxd0`` hides no worse figure. With the pattern below,
which shows every output both ways, the rows moved by at most 1.4 ps at any
corner (table below).

Shorter runs with a toggling pattern
------------------------------------

With four ones and four zeros at 1 Gb/s on every stream, each output takes
bits four apart, which are always complements, so it toggles in every word
once its pipeline holds fresh data. The first two words after a release can
repeat bits from before the reset, because the falling-edge flops of both
stages keep their last sample through it. Runs that last until 0.5 ns after
the outputs change on the third rise of either 250 MHz clock at slow, with the
next reset at once, started at 0, 14, 27 and 43 ns and ended at 57.4 ns. Every
output changed in every run and both ways over the four runs at each corner.

The transient took 3,791 time points and 14,463 iterations against 4,975 and
18,887, but each iteration cost more, because every output and every second
stage flop switches in every word. Run straight in ngspice at slow, one after
the other on the shared machine, the shorter deck took 103.7 and 126.4 CPU s
and the old one 89.5 and 122.5 s. The same windows with the 110 pattern left
three outputs without a change in run 2, three in run 3 and one in run 4, so
they would need at least a word more in three runs, which leaves at most 2.6 ns
of the 14.6 ns saved. With 110, runs of 14, 17, 16 and 15 ns (62 ns in all) read
from 1.5 ns after each start still left ``rxd0`` without a change in run 3,
because which bits repeat after a release depends on where the previous run
stopped.

=========  =========================  =========================
Corner     Setup, 72 ns and 57.4 ns   Hold, 72 ns and 57.4 ns
=========  =========================  =========================
typical    1740.66, 1740.81           2222.97, 2222.56
slow       1623.34, 1623.24           2328.66, 2328.50
fast       1811.87, 1812.37           2164.35, 2162.96
=========  =========================  =========================

Figures are in picoseconds, on the schematic. At slow both come from ``signoff
sim signoff/ottra.toml demux_phase --corner slow``, elsewhere the old deck ran
straight in ngspice on the same corner's netlists. With the toggling pattern
the hold of the four runs spread over 2.2 ps at fast and 1.4 ps at typical,
against 0.3 and 0.2 ps with 110.

Start from the dividers' running state
--------------------------------------

Starting each phase from initial conditions on the dividers' latches, one
transient a phase, was tried first. At slow each extra transient spent about
3.2 s of CPU parsing the deck again and 2.5 s (283 iterations) in its operating
point, and the holding latches of ``rx_dmx2`` come out of the operating point
in arbitrary states, so the outputs still needed about 12 ns to change both
ways (``rxe1`` changed once in the first 12 ns). Four such runs of 12 ns took
118.8 CPU s, against 119.7 s for the old bench at about the same load.
