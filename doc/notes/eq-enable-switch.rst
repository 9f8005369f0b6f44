Enable switch starved the reference input
=========================================

The switch that opens the reference current in idle was first 1 um wide. At
40 uA it needed about 1.4 V, so the ``iref`` pin sat at 1.89 V at the typical
corner, above the supply, which no real current source can reach. The switch
is now 16 um wide in four fingers. At the 50 uA reference the ``iref`` pin
sits at 0.51 V at the typical corner and 0.60 V at the slow corner, which
leaves the source more than 0.5 V of headroom.
