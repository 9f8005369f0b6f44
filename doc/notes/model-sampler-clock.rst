One clock buffer could not drive the sampler sweep
==================================================

The sweep that finds the slicer's and the flop's sampling instants drives some
forty clock inputs from one bench clock. With the lane's buffer size the clock
reached only 0.6 V, so no slicer decided and every output read 0. The bench
buffer is now scaled with the number of inputs it drives, which gives edges
like the lane's.

The steps were first placed about the source's clock edge. The buffers delay
the clock by 0.14 to 0.23 ns over the corners, and the slicer takes its input
some tens of picoseconds after the buffered edge, so every step came before the
sampling instant and nothing flipped. The steps are now placed 25 ps apart
from 0.06 to 0.36 ns after the source's edge for the slicers and from 0.06 to
0.31 ns for the flops, which holds the flip at every corner.
