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
