Runt pulse when enabled across a clock stop
===========================================

A clock receiver left enabled while the forwarded clock stops at 1 for 20 ns lost 3 cycles and gave a 148 ps high pulse when the clock resumed (clkrx_wake bench, slow corner, schematic). During the stop the reference follows the pad up to `vddt`, so the first high half-cycles after the restart cross it late and leave it early, or not at all. Both are fatal to the dividers' phase.

The gate cannot fix this, because the received clock itself is wrong until `vref` has settled again. You must therefore hold `en` low across every clock stop and for about 40 ns after the clock restarts. The wake sequence does this, and the bench runs it: `en` falls before the stop and rises 35 ns after the restart, at four phases of the clock.
