Instance multiplier on the decoupling cell
==========================================

The first ``droop`` run gave 357 mV of droop at the slow corner, because the bank's
decoupling was 3.9 pF instead of 3.2 nF. The bench places the 16 lanes' blocks as one
instance each with ``m=16``, and ngspice then replaces the ``m`` of every device inside
the subcircuit by 16 instead of multiplying it, so the cell's ``m=800`` gate and
``m=11`` resistor shrank to 16 units each. ``decap`` now draws its capacitor as one
device (w=8000u, ng=800) and its rppd as one 165u wide resistor, so it carries no
``m`` of its own. The ``tx_decap`` deck now gives 201 pF and 2 ohm with ``m=1``, and 3.22 nF
and 0.125 ohm with ``m=16``. You must not give a device inside ``tx_sst``, ``tx_mux2`` or
``decap`` an ``m`` of its own while a bench multiplies their instances.
