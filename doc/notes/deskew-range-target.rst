Range target and step target cannot both hold
=============================================

The line's delay per unit is 2.5 times larger at the slow corner than at the
fast corner, because the transistors are slower and the cmim units are larger
there. A range of 800 ps at fast therefore means an average step of 15.6 ps at
slow, and the largest step lies above the average. With
1.95 um units the fast range was about 820 ps (static codes, schematic) but
the largest slow step reached 21.8 ps near code 128 (bench ``deskew``,
schematic), over the specification's 20 ps.

The units are now 1.8 um square. The fast range is 692 ps, above the
specification's 500 ps but short of the 800 ps target, and the largest slow
step is 15.8 ps. Reaching both targets needs a unit whose delay tracks the
corners less, which is still open.
