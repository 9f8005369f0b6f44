Transmit lane bench held to 2 ps steps
======================================

The ``tx_lane`` bench took 78 to 86 CPU seconds at each corner. Its transient
gave only a 2 ps print step, which ngspice then also takes as the longest step,
so the 22 ns run could not take fewer than 11,000 points. It now allows steps
of up to 5 ps and takes 4,682 points at typical. Steps of up to 10 ps took
2,483 points, but moved the printed skew between the forwarded clock and the
data by 0.27 ps, so 5 ps was kept.

The transient still ends at 22 ns. The last bit is read 20.7 ns into the run at
slow, and a shorter run would leave too little room at a slower crossed corner.

``droop`` is left as it was, because its own error control sets its steps.
With longest steps of 20 and 40 ps instead of 10 ps it took 16,916 and 17,197
points at typical and about as much CPU time, and the figures of its patterns
moved by up to 0.9 mV.
``driver`` and ``tx_decap`` take a few CPU seconds and are left as they were.

Results
-------

Figures come from ``signoff sim signoff/ottra.toml tx_lane --corner CORNER``
on the schematic. ``tx_errors`` is 0 of 32 bits before and after at every
corner. The other figures are printed but read by no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 2 ps steps
     - 5 ps steps
   * - Forwarded clock duty error (ps)
     - typical, slow, fast
     - -2.75, 6.18, -9.31
     - -2.72, 6.23, -9.29
   * - Clock to data skew at the pads (ps)
     - typical, slow, fast
     - -2.55, 6.20, -9.07
     - -2.49, 6.26, -9.03
   * - Lane latency (ps)
     - typical, slow, fast
     - 3816.1, 3939.6, 3732.3
     - 3816.1, 3939.6, 3732.4
   * - Energy per bit (pJ)
     - typical, slow, fast
     - 1.1656, 0.9693, 1.4384
     - 1.1660, 0.9695, 1.4391

CPU time is user plus system time of the whole ``signoff sim`` command on the
shared 8-core machine. The runs with 2 ps steps were made while the machine was
busier, which can add some tens of percent.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s), typical, slow, fast
     - CPU after (s), typical, slow, fast
   * - ``tx_lane``
     - 84.0, 85.7, 79.4
     - 44.2, 38.2, 36.2
   * - ``droop``
     - 45.9 at slow, the only corner of its row
     - unchanged
   * - ``driver``
     - 4.9, 4.6, 4.6
     - unchanged
   * - ``tx_decap``
     - 2.0, 1.9, 1.9
     - unchanged
