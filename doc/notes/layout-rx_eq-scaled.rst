Equaliser layout for the scaled schematic
=========================================

``cells/rx_eq.sch`` now carries twice the current in every branch at the same
swing. The pairs and steering switches are two-finger devices about one
shared drain, the unit tails have four fingers, and every resistor but R4 and
R5 is half as long. ``layout/rx_eq.tcl`` was redrawn for it in the same row of
21 columns, with the DAC units in common centroid about the fixed path, a
dummy column at each end, the loads and capacitors beside the row and the
substrate tie ring around it. LVS matched on the first complete drawing, 211
devices and 23 ports.

Floorplan
---------

The shorter resistors left room to change the column rather than only resize
it. The four pairs of a column now sit side by side in one row above the
resistors, the ``hp_ref`` and ``vref`` pairs on the left as the mirror image of
the ``in`` and ``hp`` pairs on the right. Each pair's drain leaves straight up
to the output buses, and its gate and source straight down. The input buses
lie in a band between the resistors and the pairs, in the old order, and each
degeneration resistor lies under the source it serves. No input track runs
beside an output track, and the output tracks are 1.1 um (``outp``) and 3.1 um
(``outn``) long, against 8.5 and 16.6 um before. The lower bands keep their order,
with two two-finger tails in each unit column. M1's five fingers are two
two-finger devices and one single device in the fixed columns.

Two rows folded about a shared output band would halve the output buses, and
scaling the outputs' capacitance by the share of the buses gave about 0.17 dB
on the extracted netlist. The fold was not drawn. Its pairs would need a tie
strip inside the output band for LU.b, the tracks of one row would cross the
other output's bus, and every input bus would run twice and meet at the sides.

Design rule failures
--------------------

The generator's two-finger gate strap has via pads that reach 0.77 um above
the device centre. The gate exit of a one-finger device runs its metal2 0.845
um above it, so the first drawing had 402 M2.b errors. The strap is now filled
on metal2 out to its pads, and the exit of a two-finger device rises 0.5 um.

Filling the strap down to the lower edge of its pads brought it within
0.105 um of the tail's drain metal2. The fill now starts at the strap's own
edge. Even so, the generator's l = 1 two-finger device draws the metal2 of its
drain via 0.15 um from the gate strap, which gave 42 M2.b errors. The tail is now
generated with ``viasrc 70``, which shortens that via.

The ``hp`` gate track, from the pairs to the top bus of the band, was 0.675 um
long and under the metal3 area of M3.d. The pair row moved 0.2 um up.

When the column ``vss`` tracks were cut short of the output buses, the via3
that joins each column to the shield line below ``vref`` was left off the end
of its track, with 19 M3.d and 19 V3.c1 errors. The shield via is now a point
of its track.

Output wiring
-------------

On the extracted netlists of the steps below, dropping the 5.3 fF between ``outp`` and ``outn``
gave 0.25 dB at code 15, and moving the 4.6 fF between ``hp`` and ``outn`` to
``vss`` gave 0.11 dB. Removing every wiring capacitance of ``outn`` gave
0.72 dB and of ``outp`` 0.41 dB, because ``in`` and ``hp`` couple into ``outn``
in the opposite phase to its signal. Magic couples wires of one layer by the
inverse of their spacing up to 8 um, and a metal3 track that crosses a metal4
bus couples to it as well, so the steps below either part the outputs or
change the layer that they cross on.

+----------------------------------------------------+-----------------+
| Step                                               | Code 15, slow   |
+====================================================+=================+
| First drawing, both output buses on metal4 2 um    | 7.41 dB         |
| apart, columns 9.6 um                              |                 |
+----------------------------------------------------+-----------------+
| Load jogs turned away from R4 and R5, gate exits   | 7.42 dB         |
| raised                                             |                 |
+----------------------------------------------------+-----------------+
| Output buses 3 um apart, ``outn`` 3 um above       | 7.48 dB         |
| ``hp``                                             |                 |
+----------------------------------------------------+-----------------+
| ``outp`` on metal5 below ``outn``, so that the     | 7.58 dB         |
| ``outn`` tracks cross it two levels apart          |                 |
+----------------------------------------------------+-----------------+
| Columns 8.4 um                                     | 7.58 dB         |
+----------------------------------------------------+-----------------+
| Source strap 0.4 um off the drain pad              | 7.60 dB         |
+----------------------------------------------------+-----------------+
| Gate taken off beside the drain, not under it      | 7.66 dB         |
+----------------------------------------------------+-----------------+
| Column ``vss`` tracks stop below the output buses, | 7.70 dB         |
| the top strip tied through the ring                |                 |
+----------------------------------------------------+-----------------+

Three steps did not help and were withdrawn. Output buses 6 um apart gave
7.49 dB instead of 7.48 dB, because the longer ``outp`` tracks took back what
the spacing saved. ``outn`` 1 um higher gave 7.66 dB, and the top strip 1.6 um
higher changed nothing.

Each two-finger pair still couples about 0.5 fF from its drain to its own
sources, some 16 fF on each output. About half of it is the generator's
contact metal1 on the outer contacts, 0.25 um from the drain's, which the
script cannot move.

Figures
-------

``signoff run signoff/rx_eq.toml`` passes DRC and LVS, catches the planted
fault, and gives 11,128 um² and 719.6 fF of wiring. Magic's netlist holds
788.2 fF before its floating resistor bodies are reduced. Bench ``ctle`` at
slow, with the lane's slicers on the extracted block, gives 7.70 dB at code 15,
-3.17 dB at code 0 and 0.29 dB as the smallest step.

Total capacitance of the signal nets in Magic's netlist, in fF, against the
layout of the unscaled schematic:

==========  =====  ======
Net         Now    Before
==========  =====  ======
in          46.3   73.7
hp          39.1   50.6
hp_ref      55.7   62.1
hp_bias     74.5   92.8
iref        135.2  107.2
vref        49.6   66.7
tail_fixed  23.3   29.7
outp        35.6   65.2
outn        36.6   53.5
==========  =====  ======

The outputs now carry nearly equal totals. ``hp_ref`` carries 16.6 fF more
than ``hp``, because its bus is the lowest of the band and its gate tracks are
the longest. ``iref`` grew with the doubled tails.

Supply rejection
----------------

On this layout bench ``eq_supply`` gave 19.62 dB at slow (``vddt`` at code 0),
21.26 dB at typical and 20.00 dB at fast (``vdd`` at code 0), against at least
20. Two things had moved. ``vref`` had 25.5 fF to ``vss`` and 6.0 fF to
``vddt``, against 44.4 and 8.5 fF before, so the split of C11 and C12 in
``rx_vref`` (note layout-rx_eq) no longer matched the drawn wiring. And the
outputs, which follow ``vdd`` through the loads, reach ``vref_eq`` through the
pairs' gate-drain capacitance, which doubled with the pairs: at fast
``vref_eq`` moved 26 dB below ``vdd`` near 470 MHz while the data pad moved
40 dB below it.

The last section of ``vref_eq`` now has more capacitance, and R6 is shorter so
that it settles with ``vref``. The capacitance sets the rejection of ``vdd``,
R6 times it sets the ripple, and the sum of the sections' time constants sets
the settling, so the three were traded on benches ``eq_supply`` and ``vref``.

+----------------------------------+---------------------+-----------------+-----------------+
| C11, C12, R6 (um)                | ``eq_supply``,      | ``vref_eq``     | ``vref_eq``     |
|                                  | worst of slow,      | settling, slow  | ripple, fast    |
|                                  | typical and fast    |                 |                 |
+==================================+=====================+=================+=================+
| 11.3, 9.45, 22.8 (before)        | 19.62 dB            | 38.90 ns        | 0.79 mV         |
+----------------------------------+---------------------+-----------------+-----------------+
| 12.6, 11.25, 17.5                | 20.88 dB            | 39.97 ns        | 0.82 mV         |
+----------------------------------+---------------------+-----------------+-----------------+
| 12.6, 11.25, 15.0                | 20.93 dB            | 38.85 ns        | 0.95 mV         |
+----------------------------------+---------------------+-----------------+-----------------+
| 11.7, 10.25, 20.5                | 20.37 dB            | 39.04 ns        | 0.80 mV         |
+----------------------------------+---------------------+-----------------+-----------------+
| 12.3, 10.95, 17.0 (kept)         | 20.63 dB            | 38.97 ns        | 0.88 mV         |
+----------------------------------+---------------------+-----------------+-----------------+

The limits are 20 dB, 40 ns and 1 mV, and the clock's own ``vref`` settles in
39.3 ns at slow, so ``vref_eq`` must not be the slower of the two. The kept
values give 21.3, 22.8 and 20.6 dB at slow, typical and fast. At both slow and
fast the worst case is ``vddt`` at code 0, because the pads' share of ``vddt``
follows the termination against the driver, and the two corners' shares lie
on either side of the one that a fixed split of the capacitors gives.
