The clock path's operating point took most of the delay sweep
==============================================================

The first delay sweep of the model instantiated the whole ``rx_lane``. Its
operating point failed gmin stepping and fell back on source stepping, and the
run had spent 84 CPU s in it when it was stopped. The lane's equaliser and
demultiplexers are not needed for the line delays, so the sweep now copies only
the clock path's instances out of ``rx_lane`` (termination, references, bias,
clock receiver, lines, buffers, slicers, flops and dividers), with every load
the lines see in the lane. Its operating point converges after gmin stepping.

With ngspice's default sparse solver the operating point still took 39 s. KLU
(``.options klu``) finds it in 8.5 s, and the whole delay sweep fell from 128
to 66 CPU s at typical. On the equaliser's deck KLU gave the same transient to
within 0.1 uV, so every deck of the model uses it. The model runs no
``.noise``, which KLU breaks.
