Control blocks in the transmit benches
======================================

The first ``tx_lane`` run counted all 32 bits as errors although the pad carried the
right pattern. In an ngspice control block, ``>`` and ``<`` are read as output
redirection, so the comparisons went wrong. The deck now uses ``gt`` and ``lt``.

The same run simulated the lane twice, because batch mode runs the transient again
after a control block that has its own ``run``, and the second pass failed its
measures. Every bench with a control ``run`` ends the block with ``quit``.

A ``.meas ... when`` cannot take its level from another measure, so the driver bench
measures the launched step from two ``find`` values and no edge times.
