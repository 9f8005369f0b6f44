The phase detector takes a rising input late
============================================

With the codes from training, the DLL's phase detector read 1 in 99 to 100% of
the compared bits at every corner, and the model's lock code was 70 at typical
where bench ``deskew_qd`` locks at 66 to 67. In the lane at typical the
replica's rising edge came 21.8 ps before that of the delayed CKEB, and the
model expected it 13 ps before, so the delays of the lines were not the cause.

The model took the detector's sampling instant from the flop's falling-input
steps (20 ps after its clock at typical). The detector samples CKEB as it rises,
and the same flop takes a rising input later than a falling one (54 against
20 ps at typical, 71 against 32 ps at slow and 30 against 17 ps at fast). The
replica therefore sat some 35 ps late at the model's lock at typical, about two
codes of the quadrature line.

The sampler deck now steps a set of flops with rising inputs on a clock buffer
of their own, and the replica's table adds this instant
(``Characterisation.detector_instant``). The pairing margin keeps the falling
instant, because the pairing flop takes CKE on both of its edges. The steps run
from 60 to 310 ps after the source's edge, as the other flops' do. Starting them
at 135 ps left the flip below the first step at fast, where the instant is 30 ps.

What remains
------------

The row ``lane_dll_dither`` needs the trained ``qd`` within about half a code
(8 ps at typical) of the transistors' lock, because the lane holds the code
still and its devices are silent. The attempts so far, each on bench ``lane``:

.. list-table::
   :header-rows: 1

   * - Detector instant in the model
     - Corner
     - Trained ``qd``
     - ``dll_pd_high_fraction``
   * - falling input, 20 ps
     - typical
     - 70
     - 1.00
   * - rising input, 54 ps
     - typical
     - 68
     - 0.99
   * - rising input, 71 ps
     - slow
     - 59
     - 0.19
   * - rising input, 30 ps
     - fast
     - 46
     - 1.00

At typical the lane's replica then rose 52.5 ps before the delayed CKEB and the
detector still read 1, so the flop's instant in the lane is over 52.5 ps, and
bench ``deskew_qd`` puts the lock near code 66.5, which needs about 75 ps. The
sampler deck gives 54 ps with 11 flops on its clock buffer, 64 ps with 15 and
50 ps with the input through a line stage and the clock through ``rx_ckbuf``,
so the instant follows the edges of the bench by more than the 8 ps that the
row allows, and the steps resolve it to 25 ps. A closer figure needs the
lane's own detector, its replica buffer with the dummies and the delay stage,
swept in phase, for example with two clocks a few picoseconds a period apart.

Once the lane started the channel's skin rungs at their DC current (note
lane-line-start), the clean-clone CI run gave ``dll_pd_high_fraction`` 0.33,
0.47 and 1.00 at typical, slow and fast, on trained ``qd`` 68, 60 and 46. The
DLL dithers at typical and slow, and the fast corner, where half a code is
about 5 ps, stays open as row ``lane_dll_dither_fast``.

With the equaliser drawn and extracted, the typical corner fell off its lock
again. On the first floorplan the lane at typical trained ``qd`` 68 and read
33% ones. On the balanced floorplan the characterisation gave a detector
instant of 75.1 ps against 74.8 ps and a clock arrival of 490 against 489 ps,
training gave ``qd`` 67, and the detector read no ones. The clock path changed
only by the trimmed last section of the equaliser's reference filter, which
hangs on the clock pad, so the model's lock lay within a fraction of a code of
the boundary between 67 and 68 and was kept only by chance. The typical corner
was then listed apart, and the next section gives the cause that was found
later.

The held code
-------------

The trace of case ``training`` shows the cause of those moves. Once locked,
the DLL on the model alternates every 16 word clocks between its lock point,
where ``pd`` reads 1 and the loop steps down, and the code below it, where
``pd`` reads 0 and it steps up: 67 and 68 at typical, 59 and 60 at slow, 45
and 46 at fast. The logic bench printed whichever of the two the loop held
when the case ended, and that followed only the length of the training. The
redrawn equaliser trained the lanes in 552 word clocks at slow instead of
728, and all three corners ended on the lower code, where the lane's detector
read no ones at slow and typical.

The bench now prints the lock point as the trained ``qd`` and the held code
apart (``held qd``). On the lock points 68, 60 and 46, bench ``lane`` read
51%, 48% and 100% ones at typical, slow and fast, so the typical corner meets
its row again and joins the slow corner in row ``lane_dll_dither``. The fast
corner stays open for the reason above.
