Equaliser code bus lost its ports
=================================

The first netlist of ``rx_eq`` declared the code as one bus pin ``t[14:0]``.
xschem wrote it on the ``.subckt`` line as a single comma-joined token, which
ngspice reads as one port, so every port after it shifted and the cell's
``vdd`` became an internal node. The operating point came out with every
device off. The code is now 15 separate pins, ``t[14]`` first and ``t[0]``
last, and the netlist is checked by reading the ``.subckt`` line.
