The slicer's last decision moved its offset run
===============================================

The offset run first held slicers on static levels 1 mV apart. Near balance a
StrongARM leans toward its last decision, so at typical the slicers at -0.5 mV
and +0.5 mV read 1 and 0, and at slow every slicer from -3.5 mV up read 1 by
the third clock. Each level now follows one cycle of -25 mV in one set of
slicers and of +25 mV in another, the decision on the level is read at the next
edge, and the offset is the mean of the two sets' thresholds. Their difference
is printed as the hysteresis. A set whose decisions disagree over more than two
levels fails the run.
