Wrong and late bits below 5 mV
==============================

The retimer testbench sweeps the input from 1 to 300 mV. It tells a wrong
decision, where the SR latch held the wrong value at the end of its cycle,
from a late bit, where the latch held the right value but `q` did not carry it
in its own cycle. With the first retiming flop, every bit from 5 mV up was
right at the three corners, but 1 and 2 mV inputs lost 4, 13 and 8 of 144 bits
at typical, slow and fast, 8 of them late at slow. At slow_cold the same fault
reached 5 mV (3 of its 16 bits late), and one bit at 5 mV was late at
slow_passive_fast.

Late bits
---------

At slow, both StrongARM outputs stall near 0.55 V after the pair drains have
fallen, where the cross-coupled devices have little overdrive, so a 1 to 2 mV
decision pulls `lq` over only about 100 ps before `ck` falls. The flop's master
tracked `lq` while `ck` was high and closed on the falling edge. With `lq` still
moving, the master either kept the old bit or passed the new one 160 to 290 ps
after the edge, against 110 ps for a large input, which is past the testbench's
first check. The SR latch itself always ended right, because it goes on
regenerating while the StrongARM precharges.

The flop is replaced by a single latch that is open while `ck` is low and holds
while `ck` is high. It takes `lqb`, so that `q` comes from one inverter after
the pass gate, as it did from the slave. A decision is now passed as soon as the
SR latch has settled at any point of the precharge, and the latch closes on the
next rising edge of `ck`, half a cycle later than the flop did. A decision that
is in time reaches `q` as before, 74 to 84, 106 to 118 and 54 to 60 ps after
`ck` falls at typical, slow and fast (110 to 138 ps at slow with the flop).
That lies inside the 50 to 200 ps after the clock edge over which the
demultiplexer testbench takes every bit, so the demultiplexer and the lane see
the same timing. The latch closes before the next decision can move `lqb`. At
fast, 300 mV moves `lqb` by a tenth of the supply no sooner than 66 ps after
`ck` crosses half the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits lost of 144, flop
     - Bits lost of 144, latch
     - Late bits, latch
   * - typical
     - 4
     - 4
     - 0
   * - slow
     - 13
     - 0
     - 0
   * - fast
     - 8
     - 0
     - 0
   * - slow_cold
     - 23, and 3 at 5 mV
     - 0
     - 0
   * - slow_passive_fast
     - 1 at 5 mV
     - 0
     - 0
   * - fast_hot_low
     - not run
     - 0
     - 0
   * - fast_passive_slow
     - not run
     - 0
     - 0

The kick on the shared input is now 1.86, 1.40 and 0.95 mV at typical, slow
and fast (0.72, 1.24 and 0.95 mV with the flop), and at most 2.24 mV at the
crossed corners. The slicer resolves 25 mV in 235, 320 and 178 ps (241, 328 and
184 ps with the flop), because `lq` no longer carries the pass gate and its
wire. Each slicer now loads `ck` and `ckb` with 1.5 um less gate, which moves
the quadrature line's duty error in bench deskew_qd at typical from 8.72 to
9.67 ps, against its limit of 10 ps, and CKD from -2.19 to -5.43 ps of the
ideal point.

Wrong decisions at typical
--------------------------

The four bits still lost at typical are wrong decisions of the edge slicer on
`cke` at 1 mV, in cycles 2 to 5. That slicer fires first after the input
changes, and behind the 1.5 kohm source its input has reached only +0.46 and
-0.48 mV of the 1 mV step when its clock crosses half the supply, and 0.22 mV
50 ps later. It decides 0, 1, 0, 1 where the input gives 1, 0, 1, 0. The slicer
testbench finds the nominal slicer's threshold at -0.75 mV after a 0 and
+0.25 mV after a 1 at typical (-0.75 and +0.75 mV with the flop, in steps of
0.5 mV), so the slicer leans toward changing its decision by about as much as
the input it is given.

The errors are the slicer's, not the source's. With the two source resistors
cut to 150 ohm in a copy of the testbench, the same slicer sees +0.69 to
+1.13 mV around its clock edge and still decides all four bits wrong, and the
data slicer on `ckd` then loses four more. A 1 mV input lies inside the
slicer's own lean, and far inside its offset sigma of 5.5 mV. The lean came
from the SR latch's NAND pull-ups and is now balanced by dummies (note
slicer-decision-memory), after which no bit is lost at 1 mV at typical.
