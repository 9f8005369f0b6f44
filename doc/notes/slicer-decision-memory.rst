The SR latch pull-ups gave the slicer a memory of its last decision
===================================================================

At typical, the edge slicer of the retimer testbench decided four bits at 1 mV
wrong, 0, 1, 0, 1 where the input gave 1, 0, 1, 0. Its threshold depended on
its last decision in the direction that favours a change, so a slicer that
started out of phase with the input stayed out of phase.

Measurement
-----------

The threshold is found with one slicer behind the 1.5 kohm source and clock
buffers of the slicer testbench. A cycle at -40 mV or +40 mV leaves a 0 or a 1,
and ten halvings over +-4 mV (8 uV steps) find the level of the next cycle at
which the decision turns from 0 to 1. The decision is read from `sn - rn` just
before `ck` falls, so that variants without a working SR latch read the same
way. A variant costs about 20 CPU seconds at one corner.

.. list-table:: Threshold after a 0 and after a 1, typical
   :header-rows: 1

   * - Variant
     - After a 0 (mV)
     - After a 1 (mV)
   * - As drawn
     - -0.754
     - +0.496
   * - Retiming latch removed
     - -0.684
     - +0.707
   * - Dummies M12 and M13 removed
     - -1.215
     - +0.785
   * - SR latch feedback cut, so that both NANDs are inverters
     - -0.176
     - -0.176
   * - Pull-ups M14 and M18 of 1 um
     - -0.559
     - +0.324
   * - Pull-ups M14 and M18 of 0.5 um
     - -0.309
     - +0.105

The SR latch carries the memory, and within it the pull-ups on `sn` and `rn`.
The retiming latch and the dummies M12 and M13 change the width of the lean
but do not cause it. The imbalance of `sn` and `rn` before the rising edge of
`ck` is 0.2 to 0.3 mV of the same sign after either decision, so the precharge
leaves no memory. The lean is as large at slow (-0.74 and +0.43 mV) and fast
(-0.86 and +0.57 mV), where the input reaches the slicer in time.

When `lq` is high, M14 has `vdd` on its source and drain, and as `sn` falls
past a threshold below `vdd` its channel forms over its whole length. When `lq`
is low, the channel pinches off at the drain and M14 presents about two thirds
of that charge. The output that fell last therefore carries more load in the
next evaluation, falls more slowly, and the slicer leans toward the other
decision. The lean falls in proportion to the width of M14 and M18 and
extrapolates to nothing without them, so the NMOS side adds none. Its stack
order (note slicer-latch-load) keeps `set_stack` and `reset_stack` at `vss` in
either state.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Lean at typical, slow, fast (mV)
     - Resolution at slow (ps)
     - Retimer bits lost of 144 at typical, slow, fast
   * - None (NAND latch as drawn)
     - 1.25, 1.17, 1.43
     - 320
     - 4, 0, 0
   * - Each output buffered by an inverter (1 um PMOS and NMOS), which sets or
       resets a NOR latch (2 um PMOS, 1 um NMOS)
     - 0.008, 0.016, 0.016
     - 376
     - 0, 10, 0
   * - Pull-ups M14 and M18 of 0.5 um
     - 0.41 at typical
     - 428
     - not run
   * - Dummy PMOS of 0.5 um on `sn` with source and drain on `lqb` (M34), and
       on `rn` with both on `lq` (M35)
     - 0.008, 0.10, -0.15
     - 331
     - 0, 0, 0

The lean of the buffered NOR latch was measured with 0.5 um inverter NMOS,
which switch earlier. It removes the lean, but at slow it lost 10 bits at 1 and
2 mV, 4 wrong and 6 late. Both StrongARM outputs stall near the inverter
threshold there, and the extra gate delays the decision. Sizes from 0.5 to
2 um for the inverters and 2 to 4 um for the NOR PMOS gave 352 to 412 ps of
resolution at slow, none near the 320 ps of the NAND latch.

Narrow pull-ups shrink the lean in proportion to their width, but the latch
then raises `lqb` so slowly that the resolution at slow nears the
specification's 450 ps.

The dummies are kept. M34 presents its full channel to `sn` when `lqb` is high,
which is when M14 presents its pinched-off one, so the sum no longer depends on
the stored bit. A third of the width of M14 cancels the lean. A 1 um dummy
reverses it (+0.58 mV after a 0, -0.64 mV after a 1 at typical).

Results
-------

With M34 and M35, every bit of the retimer testbench is right at the three
corners, 1 mV at typical included, and `q` follows the falling edge of `ck` as
before (within 0.1 ps for 25 mV at every corner). The demultiplexer testbenches do
not contain the slicer, and the load on `ck` and `ckb` is unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - NAND latch as drawn
     - With M34 and M35
   * - Resolution of 25 mV at typical, slow, fast (ps)
     - 235, 320, 178
     - 242, 331, 184
   * - Offset sigma, 30 samples at typical (mV)
     - 5.54
     - 5.53
   * - Retimer bits lost at 1 and 2 mV at typical, slow, fast
     - 4, 0, 0
     - 0, 0, 0
   * - Kick on the shared input at typical, slow, fast (mV)
     - 1.86, 1.40, 0.95
     - 1.91, 1.38, 1.65
   * - Slicer power at typical (uW)
     - 144
     - 146

The kick at fast rises by 0.7 mV, as it did with the buffered NOR latch
(1.73 mV). It stays well inside the specification's 5 mV.
