Start levels moved by the ramping rails
=======================================

The lane starts the slow nodes of its front end (every node on a ``cap_cmim``
in ``rx_term``, ``rx_vref``, ``rx_bias``, ``rx_eq`` and ``rx_clkrx``) from initial
conditions, and keeps the ramp of its rails. Started at their operating point,
the levels were 200 to 870 mV high 3 ns into the run (bench ``lane``, typical,
start-up runs of the front end alone), because every filter and bias capacitor
is split between ``vddt`` and ``vss`` and the 1.2 V ramp of ``vddt`` pushes its
nodes up by about half of it. The nodes took their initial level only on the
terminal, too. The kit's ``cap_cmim`` holds its plate behind 55 mohm on an inner
node, which starts at 0 V unless it is given its own level, so the plate started
uncharged.

The start-up characterisation now gives each inner plate node the level of its
terminal, finds how the start level of each node moves every node 3 ns into the
run, one short run a node, and solves for the start levels that put the nodes
that still remember their start at their operating point there. A node whose
start moves no node by more than 0.2 V a volt by then, such as the equaliser's
high-pass nodes that the data sets, keeps its operating point. Stepping each
node by its own error did not converge, because the filter sections share their
charge. The lane then compared 136 bits after 60 bits of start-up with ``vref``
4.2 mV from the clock's mean at the first compared bit (typical).
