Equaliser netlist lost its last port
====================================

After ``rx_eq`` gained its ``vddt`` port, xschem wrote the subcircuit's port
list on two lines, and the second began with ``*+`` because xschem comments out
its top subcircuit. The Makefile uncommented only the ``**.subckt`` line, so
``vss`` fell out of the port list unnoticed. The Makefile now uncomments the
``*+`` continuation too; no other cell had one.
