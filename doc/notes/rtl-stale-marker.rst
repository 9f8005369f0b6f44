Lane alignment applied on stale arrivals
========================================

With the quadrature line one UI longer (odd k), every lane failed the framed check although its words were right. When the check step armed the lane alignment, each lane still showed the arrival of the previous alignment in the clock of the arm pulse, so the sequencer saw every lane arrived and applied at once. The PRBS payload was then expected from two words after the arm, ahead of the marker. The sequencer now ignores the clock of the arm pulse.
