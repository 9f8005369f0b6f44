Supply net named like a parameter on a large instance
=====================================================

The first runs of ``rx_dly`` gave an unpowered line. On an instance of a
subcircuit with more than 100 ports, ngspice 45 replaces an actual node whose
name equals a ``.param`` name by that name in braces. The deck sets
``.param vdd``, so the ``vdd`` port of ``rx_dly`` (port 131) was joined to a new
node called ``{vdd}``. Subcircuits of 100 ports or fewer are not affected.

Feed every instance of ``rx_dly``, and any level above it with more than 100
ports, from a supply net that is named unlike any parameter. The deskew
benches use ``vdd_core``. Check the expanded netlist (``listing expand``) for a
node in braces when you add such a level.
