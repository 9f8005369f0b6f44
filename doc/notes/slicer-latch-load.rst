SR latch load set a systematic slicer offset
============================================

The first slicer showed 7.9 mV of input offset at typical without mismatch, and up to 19 mV with it. The NAND SR latch had its `sn` and `rn` transistors on top of the pull-down stacks, so the gate capacitance that each StrongARM output saw depended on the stored state. The output that last went low carried about 2 fF more, and that imbalance became an offset that followed the previous decision. The fix puts the feedback transistors on top and the `sn` and `rn` transistors next to `vss`, so both outputs see the same load in either state. The offset without mismatch is now about 1 mV or less at every corner, which is the step of the ramp that measures it.
