Equaliser compresses at the crossings with fast devices
=======================================================

The single-bit response at code 0 grows faster than the swing at the crossed
corners with fast devices (eq_linearity testbench, schematic, outside CI).

+--------------------------------------+------------------+--------------+
| Crossing                             | Ratio at code 0  | Largest error|
+======================================+==================+==============+
| ss, 1.14 V, -20 C                    | 2.061            | 5.3%         |
+--------------------------------------+------------------+--------------+
| ss, 1.14 V, 105 C, passives bcs      | 2.060            | 4.9%         |
+--------------------------------------+------------------+--------------+
| ff, 1.14 V, 105 C                    | 2.360            | 16.2%        |
+--------------------------------------+------------------+--------------+
| ff, 1.26 V, -20 C, passives wcs      | 2.578            | 23.6%        |
+--------------------------------------+------------------+--------------+

Codes 8 and 15 stay within 7.4% everywhere. A ratio above 2 means that the
half-swing response is the one compressed, so the loss sits at the level of a
run of 1s, where the pad is at ``vddt`` and code 0 steers most of the direct
current to one side. The likely cause is that the input devices enter triode
there, because their gates sit at ``vddt`` while their drains fall below the
0.8 V output common mode and fast devices have the lowest threshold. This is
not yet confirmed by their operating points. A lower load with a higher
output common mode, or more current a unit, are the candidate fixes, and the
row should then be held at fast as well as at slow.
