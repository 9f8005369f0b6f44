Slow edge clock into the quadrature line
========================================

With the lane's loads, rise minus fall of the quadrature line reached 24.0 ps
at code 128 at slow (bench ``deskew_qd``), and 11.4 ps already at code 0. The
same line in bench ``deskew`` stays within 6.2 ps.

Cause
-----

The edge clock buffer drives CKE into two slicers' clock pins, the pairing
flop and the line. Its edges took 79 ps to rise and 73 ps to fall (20 to 80%)
at slow, where the driver of bench ``deskew`` gives 22 and 20 ps. The first
inverter of the line's first stage converts a slow input edge into a rise
minus fall of its own, because its switching point is not at half the supply.
The other stages see the same loaded edges in both benches.

At code 128 the loaded nodes do not settle within the half period at slow
(note deskew-slow-swing), so each stage's rise minus fall also follows the
duty at its input. The error of the first stage shortens the high phase, and
every later stage adds about 1.2 ps more than in bench ``deskew``.

The figures below come from a copy of the bench's slow deck with the code
held still, in which a second line is driven and loaded as in bench
``deskew``. Each figure is rise minus fall between the 50% crossings.

.. list-table:: Static code at slow, schematic
   :header-rows: 1

   * - Code and path
     - First stage
     - Stages 1 to 7
     - Output stage
     - Line
   * - 0, lane's driver and load
     - 10.2 ps
     - 0.0 ps
     - -1.0 ps
     - 10.2 ps
   * - 0, bench ``deskew`` driver and load
     - 3.6 ps
     - 0.0 ps
     - -5.7 ps
     - -2.1 ps
   * - 128, lane's driver and load
     - 9.0 ps
     - 14.0 ps
     - 2.1 ps
     - 25.2 ps
   * - 128, bench ``deskew`` driver and load
     - 0.6 ps
     - 7.7 ps
     - -2.9 ps
     - 5.4 ps

Neither the bits shared with the replica nor the dividers on CKD take part,
because the error is made between CKE and the line's output.

Attempts
--------

Every attempt changes ``rx_ckbuf``, which serves CKE, CKD and the replica
alike. A figure marked static comes from the static deck at code 128, the
others from the whole bench at slow.

.. list-table:: Rise minus fall at slow, schematic
   :header-rows: 1

   * - Change to ``rx_ckbuf``
     - CKE edges
     - CKE high
     - Line at code 128
   * - None
     - 79 and 73 ps
     - 497.8 ps
     - 25.2 ps static, 24.0 ps in the bench
   * - Output inverters doubled (12/6 um, two fingers)
     - 64 and 67 ps
     - 502.1 ps
     - 11.6 ps static
   * - Output inverters doubled, the rest 1.5 times wider
     - 54 and 54 ps
     - 505.8 ps
     - 8.8 ps static, 10.02 ps in the bench
   * - As above, output inverters 11/7 um
     - 55 and 51 ps
     - 496.1 ps
     - 19.9 ps static
   * - The whole buffer doubled
     -
     -
     - 10.45 ps in the bench

The fourth row shows how strongly the loaded stages follow the duty of CKE.
Moving 1 um from the pmos to the nmos of the outputs shortened CKE's high
phase by 10 ps and doubled the line's error.

Kept design
-----------

The third row is kept, with the pmos of the second inverter of the ``ckb``
path at 3.3 um instead of 3 um. The wider output stages had left ``ck``
rising 4.9 ps before ``ckb`` fell on the clock buffer bench (0.2 ps before),
and the wider pmos brings ``ckb``'s fall back in step.

.. list-table:: Kept ``rx_ckbuf``, schematic
   :header-rows: 1

   * - Corner
     - Line, largest rise minus fall
     - CKD from the ideal point
     - Lock codes
     - ``ck`` against ``ckb``, 40 fF
   * - typical
     - 4.03 ps (code 32)
     - 3.3 ps
     - 3 and 4
     - 1.5 ps
   * - slow
     - 9.29 ps (code 128)
     - 9.8 ps
     - 21 and 22
     - 0.9 ps
   * - fast
     - 2.63 ps (code 128)
     - 5.8 ps
     - 48 and 49
     - 1.5 ps

The line's first stage is down to about 2.5 ps at code 128 at slow, and the
rest lies in the line's own stages and in the light load on its output. Note
that the wider buffer also stretches its own high phase by about 8 ps at slow
(1 ps before), which helps the line at code 128, so the slow figure keeps
only 0.7 ps of margin.

The buffer is 12 ps faster with 40 fF at typical (125 ps against 137 ps), and
the DLL's first lock moves with it. At typical the first lock is now at codes
3 and 4 instead of 66 and 67, because at code 0 CKD no longer lies past the
quarter point that the old buffer had already passed. That lock lies only
about 23 ps (3.5 codes of 6.5 ps) above code 0. At slow it moved from 18 and
19 to 21 and 22, and at fast from 43 and 44 to 48 and 49. The lane's trained
``qd`` must be found again with this buffer, and the DLL must be able to move
to the next lock when delay grows at typical.

The wider buffer was then run in the transistor lane on a clean-clone CI
run. Every corner stayed error-free (134 to 136 bits), but training now
set ``qd`` at 70, 62 and 49 at typical, slow and fast, two to three codes above
the lane's lock, and the phase detector read 1 in none of the compared bits
at typical and slow (0.94 at fast). The model's detector instant, which
was matched to the old buffer's edges, does not follow the new ones, so the
DLL row broke at two corners while the duty row was closed. The buffer is
back to its earlier sizes, and ``deskew_qd_duty_slow`` stays open with its
cause known. Closing it needs the wider buffer together with a detector
instant taken from the lane's own detector (note model-detector-instant).
