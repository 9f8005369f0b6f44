Wrong and late bits below 5 mV
==============================

The retimer testbench sweeps the input from 1 to 300 mV. Every bit from 5 mV up
is taken in the right cycle at the three corners, but 1 and 2 mV inputs still
give errors. The bench tells a wrong decision, where the SR latch held the
wrong value at the end of its cycle, from a late bit, where the latch held the
right value but `q` did not carry it in its own cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits lost of 144
     - Wrong decisions
     - Late bits
   * - typical
     - 4
     - 4
     - 0
   * - slow
     - 13
     - 5
     - 8
   * - fast
     - 8
     - 8
     - 0

The late bits are a timing fault of the retimer. At slow, both StrongARM
outputs stall near 0.55 V after the pair drains have fallen, where the
cross-coupled devices have little overdrive, so a 1 to 2 mV decision is still
unresolved when `ck` falls about 500 ps after it rose. The master of the flop
closes on that edge with `lq` half way, and the SR latch settles only during
the precharge that follows.

The wrong decisions at typical and fast fall on the edge slicer that fires
first after an input transition. The 1.5 kohm source settles with a time
constant of about 100 ps against the four slicers' gates, so that slicer sees
only 0.2 to 0.4 mV of a 1 mV step at its edge, which the kick of the slicer
before it (about 1 mV peak) can outweigh. These inputs lie below the kick
floor.

Four attempts on the StrongARM, its latch and the flop did not remove the late
bits. Wider latch devices and a wider tail cut about 50 ps from a 2 mV decision
at slow, which is not enough. Doubling the cross-coupled pairs again made it
slower. Retiming from a symmetric latch output lost more bits, as the note on
that change records. A fourth attempt clocked the flop from `ck` and `ckb`
through two inverters each, so that the master closes once the latch has
settled. At slow and -20 °C it moved every `q` past the bench's first check,
and all 144 bits read late, so it was taken out.

At slow and -20 °C (a crossed corner, outside CI) the same fault reaches
5 mV: 3 of the 16 bits at 5 mV are late, and 23 bits are lost at 1 and
2 mV, 15 of them late.
