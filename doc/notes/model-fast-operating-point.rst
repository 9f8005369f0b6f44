No operating point for the clock path
=====================================

The model's delay sweep found no operating point at typical and fast, and
``iref`` read NaN. The deck fed the lane's ``iref`` pin from an ideal 50 uA
source, which leaves the pin's node to the solver alone while ``rx_bias``
gates its input switch. The equaliser's deck, with the same source, converged.
Every characterisation deck now feeds ``iref`` through the PMOS mirror that
the lane bench uses (``characterise.reference_current``), and the sweep finds
its operating point at the three corners.
