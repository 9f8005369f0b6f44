Offset samples too slow for the CPU budget
==========================================

The slicer bench measured the offset with a ramp from -40 to +40 mV at 1 mV a
cycle, after the resolution cycles, in one transient of 88 ns with a 2 ps step.
Each of the 30 mismatch samples cost 72 to 145 CPU seconds.

The offset is now found by bisection over +-64 mV in eight short runs. Each
run drives -40 mV for one cycle, so that the latch holds a 0 as it would low
on the ramp, then holds the level under test and reads `lq` just before the
third clock edge. The figure keeps its meaning, the input at which the first
decision after a 0 turns to 1, and a sample now costs about 11 CPU seconds at
typical. The sigma over the 30 samples is 5.56 mV, against 5.61 mV from the
ramp.

Two traps of the ngspice control language were met on the way. Every `tran`
opens a new plot, and vectors made by `let` in the last plot are no longer
found, so the search keeps its state in shell variables (`set`). A `>` in a
`let` line is read as an output redirection, so comparisons in `let` use `gt`.
