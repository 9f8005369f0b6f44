Quadrature replica faster than the quadrature line
==================================================

With the lane's loads the replica of the quadrature line was 30 to 70 ps faster
than the line itself (bench ``deskew_qd``, schematic). The replica was driven
from CKD and its clock buffer saw only the phase detector's flop, while the
data clock buffer carries the data slicers, the dividers and the retiming and
pairing flops. The phase detector, an ``rx_dmx2`` clocked by the replica,
takes its sample after its own two clock inverters, so it also decided 31 to
63 ps late. The DLL summed both errors, and the data clock landed 17 to 32 ps
from the ideal point over the corners.

The replica's clock buffer now carries dummies of every load on CKD and CKDB:
two slicers with their inputs on ``vss``, two dividers held in reset, two
flops beside the phase detector's own clock input, and a delay stage that
stands for the replica's input on CKD. CKEB reaches the detector through one
unloaded ``rx_dly_stage``, two inverters that stand for the detector's clock
inverters. The bench now places the same loads as the lane and finds the lock
with the real detector, by holding the codes on either side of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica against line, largest difference
     - Lock codes
     - CKD from the ideal point
   * - typical
     - 6.6 ps
     - 66 and 67
     - -2.2 ps
   * - slow
     - 11.5 ps
     - 17 and 18
     - -1.8 ps
   * - fast
     - 5.4 ps
     - 43 and 44
     - -1.4 ps

The detector still decides 53 to 101 ps after the replica's edge at its pins
(69 ps at typical), and the delay stage on CKEB takes up all of that but a few
picoseconds.
