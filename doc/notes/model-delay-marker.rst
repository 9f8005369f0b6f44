The delay sweep's marker moved the reference
============================================

The model placed CKD 25 to 32 ps later than the transistor lane did at typical,
and nearly all of it was in the deskew line's stage (clock pad to CKE), which
the delay sweep gave as 1561 ps at code 63 where the lane took 1534 ps. Sweeps
over five codes gave a different curve from the three-code sweep, so the error
depended on when in the run a code was measured.

The cause was ``vref`` in the sweep. The driver holds the clock pad high from
the operating point for half a period more than the clock would, and the marker,
one high time of 1.5 ns, adds another extra half period of high. With its filter
of tens of nanoseconds, ``vref`` sat 20 to 27 mV over the clock pad's mean
through the windows of codes 0 and 64, against 4 mV in the lane, so the clock
receiver switched late on the rising edge.

The marker is now preceded by a low time of 1.5 ns and the start by one from 1 to
2.5 ns, which leaves the clock's mean as it would be. ``vref`` then stays within
3 to 9 mV of the pad's mean from 13 ns on, and the stage reads 1073, 1554 and
2056 ps at codes 0, 64 and 128 (1096, 1568 and 2048 ps before). The clock's
arrival is taken from the third to the eighth edge after the marker, because
the long high and low move the pad's crossings of the first edges by their tail.

With this and the two fixes of the pulse (notes model-slicer-load and
model-driver-input), training puts CKD 0.048, 0.099 and 0.019 UI early of the
transistor eye's centre at typical, slow and fast (bench ``lane``), where it
landed 0.18, 0.27 and 0.14 UI early before.
