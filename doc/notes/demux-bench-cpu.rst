Demultiplexer benches longer than their figures
===============================================

The four demultiplexer benches took about 470 CPU seconds a corner, and each of
them runs at three corners. Three of them simulated more than their rows read.

``demux_pd`` ran 30 transients of 4.2 ns with 2 ps steps, because ngspice takes
the print step as the longest step when none is given, and read the detector
after the fourth clock edge. It now reads it after the second edge and runs
2.2 ns with steps of up to 5 ps. The first edge has already left the same
decision in the flop, so the history before the edge that is read is the same.
At typical, with 5 ps steps in both, the levels of the fine sweep after the
second and the fourth edge agreed to five digits, and the threshold to ten. The
5 ps steps move each measured skew by under 0.1 ps, well inside the 1 ps steps
of the fine sweep.

``demux_div`` checks ten levels of ``ck500``, each at a rail. Steps of up to
20 ps instead of the 5 ps print step moved them by less than 0.3 mV at typical.

``demux`` waited 10 ns before it looked for the first ck250 edge, which put the
first word 14.5 ns into a 40 ns run. It now looks from 6 ns, so the first word
is read 10.5 ns in, two ck250 periods after the reset is released, and the run
ends at 36 ns. Each stream is still compared over seven words (112 bits in all)
against its best alignment with the PRBS7 pattern, so each comparison now takes
the 28 bits that come four bits earlier in the stream. The run takes 2,616
points instead of 2,908 at typical. A longest step of 50 ps instead of the
20 ps print step was tried as well. It took 20% fewer points than the 40 ns run,
but moved the printed ``ck500`` delay by 2 ps, so it was not kept.

``demux_phase`` is left as it was. Its steps are set by the circuit's own
edges more than by its 20 ps longest step. With 50 ps it took 4,392 points for
the 72 ns instead of 4,975, but rejected 437 and took more CPU time (186 against
172 s, each run alone). The setup also moved from 1740.7 to 1737.5 ps and the
hold from 2223.0 to 2224.6 ps at typical, where the four runs agree within
0.2 ps. Its runs cannot be shorter either. Each window covers one period
of the pattern on every output (about 12 ns), and in run 3 the late 250 MHz divider
is released only 1.4 ns before its window opens. Two later attempts at a
shorter run are in the note Demultiplexer phase bench kept at 72 ns.

Results
-------

Figures come from ``signoff sim signoff/ottra.toml BENCH --corner CORNER``
on the schematic. Unchanged figures are not repeated: ``demux_pd_flips`` is 1
and ``demux_pd_unresolved_ps`` 0, ``demux_errors`` 0 of 112 bits and
``demux_div_errors`` 0 of 10 samples, before and after, at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - ``demux_pd_threshold_ps``
     - typical, slow, fast
     - 42.63, 62.79, 31.53
     - 42.68, 62.86, 31.60
   * - ``demux_ck500_delay_ps``
     - typical, slow, fast
     - 175.32, 248.69, 131.42
     - 175.32, 248.69, 130.72
   * - ``demux_divider_current_ua``
     - typical, slow, fast
     - 193.64, 182.55, 207.79
     - 193.66, 182.56, 207.80

CPU time is user plus system time of the whole ``signoff sim`` command on the
shared 8-core machine. The runs before the change were made while the machine
was busier (wall time well above CPU time), which can add some tens of percent.
Run one after the other with ngspice alone, the old and new ``demux`` decks took
106.6 and 98.9 CPU seconds at typical.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s), typical, slow, fast
     - CPU after (s), typical, slow, fast
   * - ``demux_pd``
     - 120.5, 127.4, 116.9
     - 40.6, 43.0, 34.9
   * - ``demux_div``
     - 12.1, 12.4, 11.8
     - 5.2, 3.9, 5.5
   * - ``demux``
     - 118.4, 105.9, 124.7
     - 101.0, 91.3, 105.8
   * - ``demux_phase``
     - 217.7, 203.1, 239.5
     - unchanged

Reset at 0.2 ns
---------------

``demux`` then still held its dividers in reset for the first 2.2 ns, where
nothing is read. It now releases them at 0.2 ns, at the same point of the CKD
period, and looks for the first ck250 edge from 4 ns, so that every edge,
window and word moves 2 ns earlier. The run ends at 33.2 ns, 0.45 ns after the
last word is sampled at slow. The divider current is averaged from 6 to 30 ns,
over the same six ck250 periods, and each stream is still compared over seven
words, on the 28 bits that come two bits earlier in the stream. The run stops
without figures when it finds no ck250 edge after 4 ns or ends before the last
word, and a copy of the slow deck cut to 5 ns and to 30 ns stopped at each
check.

=============================  ================  ================  ================
Figure                         typical           slow              fast
=============================  ================  ================  ================
``demux_errors``, bits         0 and 0 of 112    0 and 0 of 112    0 and 0 of 112
``demux_ck500_delay_ps``       175.32, 175.32    248.69, 248.68    130.72, 131.42
``demux_divider_current_ua``   193.66, 193.62    182.56, 182.55    207.80, 207.85
=============================  ================  ================  ================

Each cell gives the figure before and after the change, from ``signoff sim
signoff/ottra.toml demux --corner CORNER`` on the schematic. The figures
before at typical and fast are those of the table above. The ``ck500`` delay at
fast moves between the same two values as in the first cut, where the time
points happen to fall near that edge, and no row reads it.

A copy of each slow deck, run straight in ngspice one after the other on the
shared machine, took 75.0 CPU s before and 65.1 s after (9,578 and 8,862
transient iterations, 2,616 and 2,406 time points). The whole ``signoff sim``
command took 63.5 s before, on a quieter machine, and 40.8, 51.3 and 62.9 s
after at slow, typical and fast.
