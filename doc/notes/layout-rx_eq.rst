Equaliser layout failures
=========================

``rx_eq`` is drawn by ``layout/rx_eq.tcl`` from Magic's SG13G2 device
generators. The failures below were met on the way to a clean DRC, a matching
LVS and the peaking row on the extracted block. Each gives the cause and the
fix that is now in the script or in ``layout/extblock.py``.

Narrow inverter NMOS
--------------------

The generator draws the 0.3 um inverter NMOS with its poly contact as close to
the gate as its ruleset allows. On so narrow a device the gate's via and metal
come within 0.16 um of the drain's, which the kit's deck reports as M1.b, M2.b
and V1.b, and the drain and source metal1 pads stay under the 0.09 um² of
M1.d. The device is now generated with ``gate_to_polycont 0.40``, which moves
the gate contact 0.18 um further out, and each of its drain and source pads
gets a metal1 extension to the minimum area.

Resistor ends under the metal2 area
-----------------------------------

The metal2 that the rppd generator puts over each end via is 0.36 by 0.37 um,
under the 0.144 um² of M2.d. Where a track ends on it with a via2 and no stub,
DRC failed. Every resistor end now gets a 0.5 um tall metal2 pad.

EXTBlock
--------

Magic writes rppd without EXTBlock (111/0). A first post-step grew the
GatPoly of each resistor cell, but in Magic's GDS the GatPoly is only the two
contact heads, and the body is PolyRes (128/0) alone. Magic's GDS reader makes
a resistor only where PolyRes, EXTBlock, SalBlock and pSD overlap, so LVS found
no rppd at all. The post-step now covers heads and body, grown by 0.18 um, in
each resistor cell. Neighbouring resistors 0.95 um apart then leave EXTBlock
gaps of 0.24 um, under the 0.31 um of EXTB.b, so the top cell gets the same
cover closed by 0.16 um, which merges them.

Capacitor arrays
----------------

The cap_cmim generator ties the units of an ``nx`` by ``ny`` array only
within a column. C3, C4 and C5 came out of LVS as seven capacitors against
four. A metal5 strap and a TopMetal1 strap now join the two columns of each
array.

Output wiring
-------------

The first floorplan ran all signal buses 0.3 um apart on metal4, with the two
outputs side by side and each output beside its own input. The extracted block
gave -0.68 dB of peaking at code 15 at slow, against 9.06 dB on the schematic.
``outn`` and ``outp`` carried 65 fF to each other, and ``in`` 31 fF to
``outp``. With the wiring capacitance of the two outputs taken out of the
extracted netlist by hand, the same block gave 9.21 dB, and with that of
``hp`` and ``hp_ref`` taken out instead, 7.46 dB, so nearly all the loss was on
the outputs.

The buses now run above the pairs at the minimum width, 0.9 um apart and the
outputs 2 um from the rest. ``outn`` runs beside ``vref`` and ``outp`` beside
``in``, which drives it in phase. ``outn`` has the track next to the devices,
and the pairs that drive ``outp`` sit beside its track, so every drain stub is
short. The columns are 12.3 um wide instead of 13.5 um.

+----------------------------------------------------+-----------------+
| Step                                               | Code 15, slow   |
+====================================================+=================+
| Buses 0.3 um apart, outputs side by side           | -0.68 dB        |
+----------------------------------------------------+-----------------+
| Buses across the resistors, 2 um apart             | 4.81 dB         |
+----------------------------------------------------+-----------------+
| Buses above the pairs, 1 um apart, outputs beside  | 6.06 dB         |
| the other half's gate net                          |                 |
+----------------------------------------------------+-----------------+
| Narrower columns, outputs 1.4 um from the rest     | 6.26 dB         |
+----------------------------------------------------+-----------------+
| Signal wires at the minimum width                  | 6.42 dB         |
+----------------------------------------------------+-----------------+
| ``outn`` next to the devices                       | 6.76 dB         |
+----------------------------------------------------+-----------------+
| Outputs 2 um from the rest                         | 6.92 dB         |
+----------------------------------------------------+-----------------+
| ``outp`` pairs beside their track                  | 7.11 dB         |
+----------------------------------------------------+-----------------+

Two steps did not help and were withdrawn. Output buses on metal5 gave
7.06 dB, because Magic gives them more capacitance to the substrate and less
to ``in``. A 10.6 um column with the PMOS sources dropped straight onto the
n-well tie gave 6.74 dB instead of 6.76 dB.

The bus band must stay short, because the pairs must lie within 20 um of the
tie strip above it (LU.b). Buses across the resistors, where there is room,
made the tracks from the pairs 20 um long and cost more than they saved.

Unbalanced halves
-----------------

The output wiring above gave the peaking but not the supply rejection. On the
extracted block the equaliser rejected ``vddt`` by 13.97 dB at slow (bench
``eq_supply``, 22.5 dB on the schematic), and ``vref_eq`` settled in 41.0 ns
(bench ``vref``). The circuit cancels the rails only while its halves match,
and the extraction showed how far they did not.

+---------+-------+------------------------------------------------+
| Net     | Total | Largest couplings (fF)                         |
+=========+=======+================================================+
| ``outp``| 67.6  | ``in`` 24.5, ``vss`` 21.9, ``hp_ref`` 5.9      |
+---------+-------+------------------------------------------------+
| ``outn``| 47.1  | ``vss`` 17.5, ``vref`` 9.7, ``in`` 3.2         |
+---------+-------+------------------------------------------------+
| ``hp``  | 68.0  | ``in`` 30.5, ``vss`` 19.7                      |
+---------+-------+------------------------------------------------+
|``hp_ref``| 50.0 | ``vref`` 19.3, ``vss`` 13.6                    |
+---------+-------+------------------------------------------------+
| ``vref``| 45.9  | ``hp_ref`` 19.3, ``outn`` 9.7, ``vss`` 9.1     |
+---------+-------+------------------------------------------------+

Three mechanisms were found by moving single couplings of the extracted
netlist to ``vss`` and rerunning the bench:

- ``in`` moves with half of ``vddt``, so its 24.5 fF onto ``outp`` alone put
  ``vddt`` on the output. Removing that one coupling raised the bench from
  9.5 to 16.7 dB with only the couplings of ``in`` kept.
- ``vdd`` reaches both outputs through R1 and R2, so each output must see the
  same capacitance to nets that hold still. A coupling to a net with its own
  impedance, such as ``hp_ref``, does not count as one to ``in``, whose pad is
  25 ohm.
- ``hp_bias`` follows ``vdd`` through C8, so ``hp`` and ``hp_ref`` move with
  ``vdd`` in proportion to their own capacitance, and ``vref`` took ``vdd``
  from ``hp_ref`` over their 19.3 fF.

Balanced floorplan
------------------

Each column now has its six signal tracks 1 um apart in the order ``vref``,
``hp_ref``, ``outp``, ``in``, ``outn``, ``hp``. ``in`` runs between the two
outputs, so it loads both alike and its data cancels in the difference, and
each output has one high-pass net on its other side. The bus stack mirrors the
same order, from the bottom:

- ``outn``, 2 um below the rest
- ``hp``, ``in``, ``source_fixed_in`` and ``source_fixed_ref``
- a ``vss`` line, then ``vref``
- a shield line, then ``hp_ref``
- ``outp``, 2 um above the rest

The shield line keeps ``vref`` off ``hp_ref``. It is ``vss`` under the first
ten columns and ``vddt`` from there to the ``vddt`` plate of C4, because
``hp`` takes half of ``vddt`` through its coupling to ``in``. A ``vss`` shield
alone left ``hp_ref`` moving less than ``hp`` with ``vddt`` (16.95 dB at
fast), and a ``vddt`` shield alone more (16.48 dB at slow). The ``vss`` line
below ``vref`` takes away its 4.1 fF to ``in`` and 4.0 fF to
``source_fixed_ref``, which reach over two and three bus pitches. The band is
now 1.8 um taller, and the pairs still lie within 20 um of the tie strip.

The drawn wiring of ``vref_eq`` adds about 14 fF towards ``vddt`` and 57 fF
towards ``vss`` to the last section of ``rx_vref``. C11 is therefore 11.3 um
square instead of 11.7 um and C12 9.45 um instead of 11.3 um, so that the
section holds the charge and the ``vddt`` share of the schematic. The two
corners pull the split apart. Before the ``vss`` line, 11.4 and 9.9 um gave
20.34 dB at slow, and 11.1 and 10.2 um gave 19.09 dB at fast.

+-------------------------------------------+-----------+------------+------------+--------+
| Step                                      | Rejection | Rejection  | Rejection  | Code 15|
|                                           | slow      | typical    | fast       | slow   |
+===========================================+===========+============+============+========+
| Output wiring above                       | 13.97     |            |            | 7.11   |
+-------------------------------------------+-----------+------------+------------+--------+
| Mirrored tracks 0.8 um apart and buses    | 20.31     |            |            | 6.03   |
+-------------------------------------------+-----------+------------+------------+--------+
| Tracks 1 um apart                         | 20.95     | 20.13      | 15.75      | 6.36   |
+-------------------------------------------+-----------+------------+------------+--------+
| C11 and C12 trimmed for the wiring        | 19.92     | 19.10      | 18.05      |        |
+-------------------------------------------+-----------+------------+------------+--------+
| ``vss`` shield between ``vref`` and       | 24.08     | 22.86      | 16.95      |        |
| ``hp_ref``                                |           |            |            |        |
+-------------------------------------------+-----------+------------+------------+--------+
| Shield half ``vss``, half ``vddt``        | 20.34     | 23.31      | 22.06      |        |
+-------------------------------------------+-----------+------------+------------+--------+
| C11 and C12 trimmed again                 | 21.52     | 23.30      | 21.94      | 6.34   |
+-------------------------------------------+-----------+------------+------------+--------+
| ``vss`` line below ``vref``, C12 trimmed  | 21.43     | 22.59      | 21.40      | 6.33   |
+-------------------------------------------+-----------+------------+------------+--------+

Rejection is the worse of ``vddt`` and ``vdd`` at codes 0 and 15, in dB, and
the last column is the peaking at code 15 (bench ``ctle``).

+------------------------------------------------+---------------------+
| Figure at slow, last step                      | Value               |
+================================================+=====================+
| ``vref_eq`` and ``vref`` settling (``vref``)   | 38.94 and 39.28 ns  |
+------------------------------------------------+---------------------+
| ``vref`` peak to peak, and beside half of      | 3.04 and 1.27 mV    |
| ``vddt`` (``vref_data``)                       |                     |
+------------------------------------------------+---------------------+
| ``vref_eq`` peak to peak (``vref_data``)       | 9.76 mV             |
+------------------------------------------------+---------------------+

+---------+-------+------------------------------------------------+
| Net     | Total | Largest couplings (fF)                         |
+=========+=======+================================================+
| ``outp``| 65.2  | ``vss`` 24.3, ``hp_ref`` 16.3, ``in`` 9.6      |
+---------+-------+------------------------------------------------+
| ``outn``| 53.5  | ``vss`` 17.3, ``hp`` 11.3, ``in`` 10.9         |
+---------+-------+------------------------------------------------+
| ``hp``  | 50.6  | ``in`` 21.9, ``vss`` 12.9, ``outn`` 11.3       |
+---------+-------+------------------------------------------------+
|``hp_ref``| 62.1 | ``vss`` 24.3, ``outp`` 16.3, ``vddt`` 12.6     |
+---------+-------+------------------------------------------------+
| ``vref``| 66.7  | ``vss`` 44.4, ``vddt`` 8.5, ``hp_ref`` 6.3,    |
|         |       | ``outp`` 4.9                                   |
+---------+-------+------------------------------------------------+

Note that the outputs do not carry equal totals. Every arrangement that
evened them out, or that gave ``outn`` more of the ``vddt`` movers than
``outp``, lost ``vddt`` rejection, and the present one with ``outp`` about
12 fF above ``outn`` holds all three corners. Moving ``in`` 0.1 um towards
``outp`` raised that to 15 fF and gave 19.65 dB at fast on ``vdd``. These
arrangements failed:

- ``outp`` beside ``in`` and ``outn`` beside ``hp_ref`` over the same length
  gave 23.1 dB on ``vddt`` but 14.6 dB on ``vdd``, because ``hp_ref`` has its
  own impedance and took the output's ``vdd`` ripple.
- ``in`` between the outputs with ``hp`` beside ``outp`` and ``hp_ref`` beside
  ``outn`` gave 8.87 dB at slow.
- ``outn`` beside ``vref`` and ``outp`` beside ``in`` gave 11.24 dB at slow.
- Both output buses below the others, so that no output track crosses another
  bus, gave 15.84 dB at slow.

Open points
-----------

The peaking at code 15 fell from 7.11 to 6.33 dB at slow (code 0 gives
-4.59 dB and the smallest step 0.296 dB), because ``in`` now loads ``outn`` as
much as ``outp`` and ``hp`` sits beside ``outn``. Moving
``outn``'s high-pass coupling to ``vss`` in the extracted netlist gave about
0.6 dB back, but every floorplan that did so in the drawing lost the
rejection.

``vref_eq`` moves 9.76 mV peak to peak at slow in bench ``vref_data``, against
4.90 mV with the first floorplan. No row reads it. The gate and source
capacitance of the reference-side devices carries the pad's data into it (note
eq-reference-data), and the first floorplan's 9.7 fF to ``outn`` cancelled
part of that in the opposite phase. The 4.9 fF to ``outp`` adds to it, in the
same phase.

Floating resistor bodies
------------------------

With the drawn block in every bench, the clean-clone CI run took 202.7 CPU
minutes against 154.3 before. Bench ``eq_linearity`` took 533 CPU s at slow
against about 40 s on the schematic, and ``eq_step``, ``vref``, ``vref_data``
and the lane grew as well. Magic's netlist gives the body of every rppd a node
of its own, 75 in all, which only capacitors reach (136 of its 879 fF), and
signoff ties each such node to ground through 1e15 ohm. The operating point
then needs gmin stepping, and the transient takes small steps on those nodes.

``make extracted`` now takes Magic's netlist from ``signoff extract`` (through
``layout/rx_eq_magic.toml``, which has no ``extracted`` key of its own) and
removes each floating node by series reduction of its capacitors in
``layout/floating_bodies.tcl``. The result, 748 fF of wiring, is the
``extracted`` netlist of ``rx_eq`` in both configurations, and signoff checks
that it matches the schematic and keeps at least half of Magic's capacitance.
``eq_linearity`` at slow then took 52 CPU s with the same figure (7.51%), and
``ctle`` gave the same peaking to five digits. The clean-clone CI run then
took 174.2 CPU minutes.
