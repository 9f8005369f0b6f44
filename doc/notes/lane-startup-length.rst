Start-up bits that the lane still needs
=======================================

Bench ``lane`` simulates 200 bits at every corner: 60 bits of start-up, 132
compared bits and 8 bits of margin, rounded up to whole 8-bit words. A shorter
start-up was sought, because the slow nodes of the front end start from
characterised levels. None was found that leaves every figure within its
noise, so the lane keeps 60, 132 and 8.

How the start-up was judged
---------------------------

The lane was run at typical and at slow with 212 compared bits in place of 132
(``LANE_COMPARED_BITS=212``, 280 bits, extracted ``rx_eq``, every other cell
from its schematic). A run is causal, and the victim's PRBS7 and the bank
drivers' PRBS15 are the same prefix for any length, so the first bits of a
longer run are what a shorter run simulates. The figures of a run with fewer
start-up bits were therefore computed again from the long run's waveforms,
over the window that the shorter run would compare. Applied to the 200-bit
runs with 60 start-up bits, this gave back every printed figure to its last
digit.

The windows that start at bit 64 or later find a lane that has settled. The
range of each figure over these windows (64 to 140, in steps of 4 bits) is
its noise, because only the data and the aggressors' patterns change from one
window to the next.

.. list-table:: Figures over a 140-bit window after a shorter start-up, bench ``lane``, 280 bits, extracted ``rx_eq``
   :header-rows: 1

   * - Start-up bits
     - ``vref_error_mv``, typical
     - ``vref_pp_mv``, typical
     - ``vref_error_mv``, slow
     - ``vref_pp_mv``, slow
     - ``dll_pd_high_fraction``, slow
   * - 60 (as landed)
     - 0.875
     - 3.025
     - -0.100
     - 2.934
     - 0.490
   * - 52
     - 1.395
     - 3.382
     - -0.280
     - 2.934
     - 0.433
   * - 44
     - 1.187
     - 3.403
     - -1.629
     - 2.955
     - 0.425
   * - 36
     - 2.614
     - 4.543
     - -2.577
     - 4.503
     - 0.396
   * - 28
     - 0.402
     - 4.619
     - -8.283
     - 9.795
     - 0.364
   * - Settled windows, from bit 64
     - -0.48 to 1.46
     - 2.27 to 3.02
     - -0.57 to 0.85
     - 2.38 to 2.93
     - 0.480 to 0.561

The errors, the eye, the energy, ``ckd_from_eye_centre_ui`` and the model's
eye stayed within their noise down to 28 bits of start-up at both corners.

Why 60 bits are still needed
----------------------------

At typical, ``vref`` still falls by about 2.5 mV between bit 32 and bit 100,
and the clock pad's mean falls by 1.4 mV with it. Any window that starts before bit 56
takes in more of that fall, so ``vref_pp_mv`` reads 3.38 mV at 52 bits of
start-up against 3.02 mV at 60, above every settled window.

At slow, ``vref`` is 7.7 mV below the clock pad's mean over bits 24 to 32 and
closes that gap with a time constant of about 10 bits. ``vref_error_mv`` leaves
its noise below 48 bits of start-up (-1.63 mV at 44). The clock receiver's
crossing follows ``vref``, so CKE comes 14 ps earlier at bit 32 than once
settled, and the DLL's phase detector reads no ones from bit 32 to bit 64.
The detector's share of ones therefore drops from 0.49 to 0.48 at 56 bits of
start-up and to 0.43 at 52, below its settled range.

The margin can't be cut either. The compared bits come in steps of 8, one
word of each demultiplexed stream for every ``rxclk`` edge, and every edge
must be followed by 1.5 ns of run. With 60 bits of start-up, 136 bits are
compared only if the run ends after bit 195 at typical and bit 197.5 at slow.
A run one word shorter (192 bits) compares 128 bits at typical for any
start-up longer than 54 bits.

The clock pad's mean taken after the rails settle
-------------------------------------------------

The start-up takes the clock pad's mean from 4 to 8 ns. That is 988 mV at
typical and 931 mV at slow, while the lane runs at 928 and 884 mV, because
``vddt`` rings up to 1.43 V after its ramp and settles after about 13 ns.
The line current of the channel's skin rungs, set from that mean, is 4.23 mA at
typical against the 5.44 mA that the terminations draw.

The mean was then taken from 16 to 24 ns (932 mV at typical, 887 mV at slow).
At typical the pad's mean fell by 0.6 mV from bit 32 on, against 1.4 mV, and
``vref`` sat within 0.8 mV of it from bit 48. At slow, however, ``vref``
started further below the pad's mean (40.7 mV over bits 16 to 24 against
15.6 mV). The start levels are checked at 3 ns, inside the rails' ringing, and
with the lower target they left ``vref`` further from its running level once
the ringing ended. Both corners then compared 134 bits with a bit of slip in
one stream, and the slow figures moved beyond their noise, so the window was
put back to 4 to 8 ns.

.. list-table:: Clock pad's mean from 16 to 24 ns, against the landed start-up (bench ``lane``, 200 bits, extracted ``rx_eq``)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - ``bits``
     - 136 to 134 (one bit of slip)
     - 136 to 134 (one bit of slip)
   * - ``vref_error_mv``
     - 0.875 to -0.190
     - -0.100 to -1.604
   * - ``vref_pp_mv``
     - 3.025 to 2.704
     - 2.934 to 3.071
   * - ``vref_pp_mv`` at 52 bits of start-up
     - 3.382 to 2.704
     - 2.934 to 4.290

A start-up that checks its levels after the ringing would need every check to
run past 13 ns, about four times its present length, and it was not tried.
