Droop measured on a run that stopped early
==========================================

A stand-in deck whose transient stopped at 120 ns, inside the PRBS7 window that
ends at 155 ns, still printed ``droop_mv`` and exited without an error. ngspice's
``meas ... max`` and ``min`` with a ``to`` past the last time point return the
part of the window that was simulated, so a short run would have passed with a
partial pattern. The measurement now stops with an error when the run ends before
the last window closes, and a known-answer case checks it.
