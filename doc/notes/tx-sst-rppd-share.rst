rppd share of the SST slices
============================

The first slices (18u nmos, 54u pmos, 163 ohm of rppd) met 42 to 65 ohm at every
corner, but the rppd carried only 76% of a slice at the slow corner, where the
transistors are weakest. The transistors were widened to 21u and 63u and the rppd
lengthened to 2.35u, so the share is at least 79.7% at every corner with the
impedance at 44.7 to 58.4 ohm. The ``driver`` bench now prints the share of each
slice, and rows hold it at 75%.
