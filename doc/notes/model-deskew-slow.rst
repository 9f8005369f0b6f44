A swallowed pulse in the model's delay sweep
============================================

The model's delay sweep runs the lane's own clock path, copied from
``rx_lane``, and steps every line from code 0 to 64 and 128 while the clock
runs. At the slow corner the deskew stage's delay seemed to jump from 2300 to
4081 ps between codes 64 and 128, and the sweep stopped with no tables. The
jump was one clock period. Switching 64 units at once swallowed one pulse,
which a line in use never sees because it steps one unit at a time, and the
sweep paired every later edge out with the wrong edge in, because it paired
them by count.

The sweep now pairs the edges of every code after the first by delay: each
edge out is taken with the edge in whose delay follows on from the previous
code's, within -20 ps and +1.4 ns (``characterise.stage_delay``). The slow
sweep then gives 3081 ps at code 128, and the model's tables and training run
at slow.

The reference filter starts at the clock pad's mean, which the equaliser run
measures (884 mV at slow), so that a starting error of ``vref`` does not add
to the clock receiver's duty error. Starting it at 0.75 of the supply left
``vref`` 29 mV low at slow.
