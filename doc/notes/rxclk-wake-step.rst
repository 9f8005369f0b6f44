Longest step of the wake bench
==============================

Bench ``clkrx_wake`` took almost every step at its cap of 5 ps (18,113 time
points in 85 ns at slow), so its cost followed that cap. The cap is now 8 ps
(11,818 points), after the 5 ps of note rxclk-bench-steps.

The run keeps its length. Its last figures are taken to the end: the second
enable episode is counted to 84.5 ns and the pad's mean, which
``clkrx_wake_vref_error_mv`` reads, is averaged from 75 to 85 ns. The 20 ns
stop and the 35 ns wait for ``vref`` are the wake sequence under test, so they
stay too.

Results
-------

Figures of direct ngspice runs of the ``signoff sim`` netlists (schematic),
5 ps and 8 ps side by side. The rows are ``clkrx_lost_cycles`` (at most 0) and
``clkrx_min_pulse_ps`` (at least 450 ps).

+----------------------------------+---------+-----------+-----------+-----------+
| Figure                           | Step    | typical   | slow      | fast      |
+==================================+=========+===========+===========+===========+
| ``clkrx_lost_cycles``            | 5 ps    | 0         | 0         | 0         |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 0         | 0         | 0         |
+----------------------------------+---------+-----------+-----------+-----------+
| ``clkrx_min_pulse_ps``           | 5 ps    | 492.573   | 490.83    | 491.79    |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 492.636   | 490.78    | 491.78    |
+----------------------------------+---------+-----------+-----------+-----------+
| ``clkrx_resume_lost_cycles``     | 5 ps    | 0         | 4         | 0         |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 0         | 4         | 0         |
+----------------------------------+---------+-----------+-----------+-----------+
| ``clkrx_resume_min_pulse_ps``    | 5 ps    | 295.90    | 128.23    | 357.30    |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 296.27    | 128.75    | 357.65    |
+----------------------------------+---------+-----------+-----------+-----------+
| ``clkrx_edges``                  | 5 ps    | 147       | 145       | 146       |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 147       | 145       | 146       |
+----------------------------------+---------+-----------+-----------+-----------+
| ``clkrx_wake_vref_error_mv``     | 5 ps    | 2.030     | 4.990     | 0.637     |
|                                  +---------+-----------+-----------+-----------+
|                                  | 8 ps    | 1.933     | 4.898     | 0.535     |
+----------------------------------+---------+-----------+-----------+-----------+

``clkrx_min_pulse_ps`` moves by 0.06 ps at most, against 40 ps of margin. At
slow it read 490.83, 490.81 and 490.78 ps with steps of 5, 6 and 8 ps.
``clkrx_wake_vref_error_mv`` takes ``vref`` at one instant of its ripple, so
it moves with the step by about 0.1 mV (4.990, 4.977, 4.898 and 4.925 mV at
slow with 5, 6, 8 and 10 ps). No row reads it.

CPU seconds of the same runs side by side:

==============  ===========  ===========  ===========
Step            typical      slow         fast
==============  ===========  ===========  ===========
5 ps            149          92           114
8 ps            96           63           84
==============  ===========  ===========  ===========

Steps set aside
---------------

A 10 ps step halves the CPU, but at slow the receiver left enabled across the
stop then gave one more runt edge. ``clkrx_resume_lost_cycles`` went from 4 to
3, ``clkrx_resume_min_pulse_ps`` from 128.23 to 0.09 ps and ``clkrx_edges``
from 145 to 146, while ``clkrx_min_pulse_ps`` moved by 0.09 ps. That receiver
shows the hazard of note rxclk-clkrx-resume, and its pulses sit on the
threshold, so they are the first figures to feel the step.

A 4 ps step stopped with "Timestep too small" at 31.2 ns at slow, during the
clock stop. The deck then exits non-zero, but you must still run every corner
after you change its step.
