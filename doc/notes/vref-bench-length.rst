Reference benches and their length
==================================

Bench ``vref`` ran for 90 ns and bench ``vref_data`` for 150 ns, both with a
longest step of 10 ps. They took 220 to 356 and 380 to 498 CPU s a corner, as
the load of the machine varied.

Settling run
------------

``vref`` now stops at 80 ns. Its measure takes the final value as the mean of
the last 10 ns and the ripple over the last 4 ns, so both still feel the
slowest section of ``rx_vref`` if the run stops early. One 90 ns run was read
as if it had stopped sooner (worse of ``vref`` and ``vref_eq`` and of both
starts, equaliser extracted and the rest schematic):

==========  ====================  ====================  ====================
Stop        Settling, typical     Settling, slow        Ripple, slow
==========  ====================  ====================  ====================
60 ns       32.81 ns              38.965 ns             0.2567 mV
70 ns       32.83 ns              39.245 ns             0.2301 mV
80 ns       32.83 ns              39.275 ns             0.2254 mV
90 ns       32.83 ns              39.28 ns              0.2246 mV
==========  ====================  ====================  ====================

At 80 ns the slow settling moves by 5 ps, one point of the grid that the
measure reads, and the ripple by 0.4%. The measure now refuses a run whose
settling reaches into the 10 ns of its final average.

The step stays at 10 ps. With 20 ps, ``vref`` settled 33 to 39 uV under the
pad's mean at every corner, against less than 5 uV with 10 ps. At fast the
last excursion of ``vref_eq`` from the ``vss`` start (2.011 mV at 27.67 ns
with 10 ps steps) then fell under the 2 mV band, and the settling read
26.88 ns instead of 27.67 ns. Note that this figure jumps by a whole ripple
period when a peak near 2 mV crosses the band. A 15 ps step kept every figure
but saved only 4% of the CPU.

Nothing runs before the settling that the rows do not read. Both starts begin
at ``t = 0``, and the operating point takes 1.7 of 189 CPU s at slow. The
transient takes 8,969 time points in 80 ns, nearly all at the 10 ps cap, and
loading the devices takes 154 s of it. A ``save`` of the eight vectors that
the measure reads gave 112 CPU s against 116 s, which the load of the machine
hides, so it was left out.

Data run
--------

``vref_data`` keeps its start and its window of 200 bits from 50 ns. Both
references start at 0.75 ``vdd`` (900 mV at typical) and end near 926.8 mV,
and the clock pad's mean still rises as the channel's slowest section settles
(note vref-rail-decoupling). The mean of ``vref`` over 10 ns goes from
925.9 mV at 50 ns to 926.8 mV at 140 ns, and ``vref`` reads 3.30 mV peak to
peak over 200 bits from 45 ns, against 2.97 mV from 50 ns. An earlier window
or a closer start would therefore change what both rows read (note
vref-data-start).

Its longest step is now 20 ps. Both rows are peak to peak, so an offset of
``vref`` such as the one that 20 ps steps leave in bench ``vref`` does not
reach them. A 40 ps step moved ``vref`` less half of ``vddt`` from 1.208 to
1.216 mV at typical and was set aside.

Results
-------

Row figures from ``signoff sim``, old deck to new (equaliser extracted, the
rest schematic):

==============================  ==================  ==================  ==================
Figure                          typical             slow                fast
==============================  ==================  ==================  ==================
``vref_settle_ns``              32.83 to 32.83      39.28 to 39.275     27.67 to 27.67
``vref_ripple_mv``              0.4156 to 0.4157    0.2246 to 0.2254    0.7870 to 0.7870
``vref_pp_mv``                  2.968 to 2.966      3.035 to 3.034      2.937 to 2.942
``vref_beside_rail_pp_mv``      1.208 to 1.209      1.267 to 1.265      1.280 to 1.279
==============================  ==================  ==================  ==================

CPU seconds (user and system) of ``signoff sim`` at one corner:

==============  ===============  ===============  ===============
Bench           typical          slow             fast
==============  ===============  ===============  ===============
``vref``        335 to 205       356 to 190       329 to 187
``vref_data``   498 to 236       481 to 236       472 to 221
==============  ===============  ===============  ===============

The old runs shared the machine with more runs than the new ones, which
inflates their CPU time. Run directly with ngspice one after the other at
typical, the old and new decks took 221 and 190 s (``vref``) and 385 and
261 s (``vref_data``).
