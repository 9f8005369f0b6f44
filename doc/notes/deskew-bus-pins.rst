Bus pin netlisted as one port
=============================

The first schematic of ``rx_dly_stage`` declared the thermometer as one pin
``t[15:0]``. xschem wrote it into the ``.subckt`` line as a single token with
commas (``t[15],t[14],...``), and ngspice read a subcircuit with the wrong port
count, so ``vdd`` and ``vss`` of every stage were left floating.

The schematic now has sixteen separate pins, ``t[15]`` down to ``t[0]``, which
give the port order ``in out t[15] ... t[0] vdd vss``.
