Retiming from a symmetric latch output
======================================

The NAND SR latch passes a 1 to `lq` through one gate and a 0 through two, so a
0 reaches the retiming flop about 55 ps later than a 1 at slow (290 against
345 ps for 25 mV). Five ways of retiming from a symmetric output were tried on
the retimer testbench at slow. None was kept, because each lost bits that the
present flop takes.

.. list-table::
   :header-rows: 1

   * - Change
     - Bits lost at slow, of 144
     - Why
   * - Master set from `lq` and reset from `lqb` through clocked nmos stacks,
       with cross-coupled keepers
     - 22, up to 5 mV
     - The stacks fight the keepers, so a decision that comes late in the
       evaluation no longer reaches the master before `ck` falls.
   * - Master taking `lq` and `lqb` through two pass gates and regenerating when
       `ck` falls, 0.5 um keepers
     - 38, 17 of them from 5 to 20 mV
     - The second pass gate loads `lqb`, so the latch's second gate takes
       200 ps, and the keepers regenerate a half-settled pair slowly.
   * - The same with 1 um keepers and a 1 um output inverter
     - 86, at every amplitude
     - The weaker output inverter makes clock to `q` too slow.
   * - A pass gate from `lqb` onto `master_b`, which the master's inverter
       also drives
     - 72, at every amplitude
     - The inverter holds `master_b`, and through the pass gate `lqb`, so the
       latch cannot flip to 0 until `ck` falls.
   * - NAND stacks of 3 um, so that a 0 takes its second gate faster
     - 30, eight of them from 5 to 10 mV
     - The wider stacks load `sn` and `rn` and slow the StrongARM.

The flop was kept at the time. It was later replaced by a latch that is open
while `ck` is low and takes `lqb` (note slicer-small-input). Through `lqb` a 1
now passes two gates and a 0 one.
