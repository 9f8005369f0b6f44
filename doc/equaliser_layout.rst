Drawn equaliser
===============

``rx_eq``, the split-path equaliser with its 4-bit thermometer DAC, is the one
drawn block of OTTRA. ``make layout`` runs ``layout/rx_eq.tcl`` in Magic in
batch, which places the kit's devices from Magic's SG13G2 generators in a fixed
floorplan and wires them, and ``layout/extblock.py`` then adds the EXTBlock
layer that Magic leaves off the rppd resistors. The GDS stays in
``build/layout/`` and is never committed. ``make layout-png`` draws the
picture below from it with the kit's layer properties.

.. image:: plots/rx_eq_layout.png

Floorplan
---------

The block is one row of 21 columns of 12.3 um, between two side blocks and
inside a substrate tie ring. Every column holds a unit's tails, steering
switches, code inverter, its direct and high-pass pairs and their four 8 kohm
degeneration resistors. The 15 DAC units alternate about the centre (units
13, 11, ..., 1 on the left, 0, 2, ..., 14 on the right), so that the centroid
of every code stays at the middle of the row. The four columns of the fixed
direct path, which also hold the reference mirror's fingers, sit at the
centre, and a dummy column closes each end.

The in and hp side (load R1, C3, R4) is placed on the left of the row and the
vref and hp_ref side (R2, C4, C5, R5) on the right, as mirror images, with
half of C8 in each. The signal tracks of a column and the buses above the
pairs are ordered so that each half sees the same neighbours: ``in`` runs
between the two outputs, ``vref`` is shielded from ``hp_ref`` and the direct
path by grounded lines, and the shield beside ``hp_ref`` is tied to ``vddt``
where ``hp`` takes half of ``vddt`` from ``in``. The note layout-rx_eq gives
every step that led there. Every port of the schematic is labelled on metal in
the top cell, ``vddt`` among them.

Sign-off of the block alone
---------------------------

``signoff/rx_eq.toml`` (kind analog) includes the locked
``rx_eq.limits.toml`` and lists ``rx_eq`` alone. The figures below come from
``signoff run signoff/rx_eq.toml`` on this landing, which CI runs beside
``signoff/ottra.toml``.

================================================  ==========================================
Check                                             Result
================================================  ==========================================
DRC, the kit's KLayout deck                       no violation
LVS, Magic and netgen                             211 devices and 23 ports match
Extraction, capacitance only                      748 fF of wiring (``rx_eq.wiring_fF``)
Area (``rx_eq.area_um2``)                         19,805 um²
Peaking at code 15, slow, extracted               6.33 dB (row: at least 6)
Planted fault ``layout_hp_cap_plates_swapped``    caught by LVS
================================================  ==========================================

The planted fault is a patch to the layout script that swaps the plates of
the high-pass capacitor C3, a slip that leaves the circuit's function in place
and only moves the bottom plate's substrate capacitance to ``hp``.

The benches simulate Magic's netlist with one change. Magic gives the body of
every rppd a node that only capacitors reach, and such nodes made the
transient benches about ten times slower. ``make extracted`` removes each of
them by series reduction of its capacitors (``layout/floating_bodies.tcl``),
which leaves 748 of Magic's 879 fF, and both configurations name the result as
the block's ``extracted`` netlist (note layout-rx_eq).

Wiring capacitance
------------------

Total capacitance of the signal nets in Magic's netlist, from
``signoff extract layout/rx_eq_magic.toml rx_eq``, in fF:

========  =====  ==========  =====  ==========  =====
Net       fF     Net         fF     Net         fF
========  =====  ==========  =====  ==========  =====
in        73.7   hp          50.6   outp        65.2
vref      66.7   hp_ref      62.1   outn        53.5
hp_bias   92.8   iref        107.2  tail_fixed  29.7
========  =====  ==========  =====  ==========  =====

The schematic's estimated wire loads were 5 fF on each output and 3 fF on
``hp`` and ``hp_ref``, and they are gone from ``cells/rx_eq.sch``. The
outputs' extracted 53 to 65 fF lowers the gain at 1 GHz by about 2.5 dB at
every code, while the DC gain is unchanged, so the peaking row at code 15 is
met with 0.33 dB to spare.

Peaking, schematic against extracted
------------------------------------

Bench ``ctle`` at slow, gain at 1 GHz over that at 1 kHz in dB, run by
``signoff sim signoff/ottra.toml ctle --corner slow`` with and without
``--schematic``:

=====  =========  =========
Code   Schematic  Extracted
=====  =========  =========
0      -2.15      -4.59
1      -1.85      -4.29
2      -1.52      -3.97
3      -1.16      -3.61
4      -0.76      -3.23
5      -0.33      -2.80
6      0.15       -2.34
7      0.69       -1.81
8      1.29       -1.23
9      1.97       -0.58
10     2.73       0.16
11     3.61       1.01
12     4.62       2.00
13     5.82       3.17
14     7.26       4.57
15     9.05       6.33
=====  =========  =========

The smallest step from one code to the next is 0.30 dB on both. The rows hold
code 15 at least 6 dB, code 0 at most 1 dB and every step above zero.

DAC matching
------------

Bench ``eq_units`` takes each unit's current from the drops across its two
degeneration resistors, at code 0 (every unit in its direct pair) and at code
15 (every unit in its high-pass pair), and prints the standard deviation and
the spread of the 15 units over their mean. Over 30 mismatch samples at
typical, from ``signoff sim signoff/ottra.toml eq_units --samples 30`` with
and without ``--schematic`` (the CI run gives the same standard deviations on
the extracted block):

=======================================  ==============  ==============
Figure, smallest to largest sample       Schematic       Extracted
=======================================  ==============  ==============
Standard deviation, worse path           1.53 to 2.65%   1.47 to 2.69%
Spread, direct pairs                     4.27 to 9.93%   3.92 to 9.93%
Spread, high-pass pairs                  4.60 to 10.15%  4.49 to 9.95%
=======================================  ==============  ==============

The row ``eq_unit_sigma`` holds every sample to 4%. The two columns agree
within the spread of the samples. The extraction is capacitance only, so it
cannot show a gradient from wire resistance in the tails or the ground, and
the extracted block's devices are numbered otherwise, so the same seed gives
each device another sample.

Lane on the extracted equaliser
-------------------------------

Bench ``lane`` characterises the blocks with the extracted ``rx_eq`` at its
corner, trains the logic on the model built from them, and runs the
transistor lane on the trained codes. Figures from the clean-clone CI run of
commit 41e689a (the run of 6dcbcc3 gave the same figures in 19.2, 17.6 and
21.1 CPU minutes), 60 start-up bits and the compared bits given:

==========================================  ===========  ===========  ===========
Figure                                      Typical      Slow         Fast
==========================================  ===========  ===========  ===========
Trained ``qd``, ``dsk``, ``eq``             67, 76, 12   60, 56, 11   46, 70, 13
Errors in compared PRBS7 bits               0 in 136     0 in 136     0 in 134
Eye height at the combiner output           206 mV       211 mV       191 mV
Eye width                                   0.91 UI      0.86 UI      0.91 UI
Energy per bit, lane and clock path         10.17 pJ     8.60 pJ      11.78 pJ
Model's eye over the transistors'           13.1%        7.3%         13.7%
DLL phase detector's share of ones          0            0.49         1.0
CPU of the bench                            18.5 min     16.0 min     20.2 min
==========================================  ===========  ===========  ===========

The eye rows hold the slow corner, 100 mV and 0.5 UI. The schematic equaliser,
with its estimated wire loads, gave 249 mV and 0.86 UI there in the CI run
before the layout, so the drawn block costs about 40 mV of eye
height at slow. The DLL's share of ones is open at typical and fast (rows
``lane_dll_dither_typical`` and ``lane_dll_dither_fast``, note
model-detector-instant): the held ``qd`` sits one code from the lane's lock at
typical, where the first floorplan's run trained 68 and read 33%.

What the extraction leaves out
------------------------------

The netlist carries device parasitics and wiring capacitance, with no wire
resistance and no substrate network. The other cells of the lane are still
schematics with their estimated wire loads. ``vref_eq`` moves 9.8 mV peak to
peak at slow with data on the line (bench ``vref_data``, no row reads it),
against about 5 mV with the first floorplan, because the reference-side
devices carry the pad's data into it and the balanced floorplan no longer
cancels part of it. The lane's eye and errors include that movement.
