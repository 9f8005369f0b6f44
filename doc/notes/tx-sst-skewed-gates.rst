Skewed gate drive in the SST driver
===================================

Separate pull-up and pull-down gate nodes, each with a weak turn-on device, looked up
to 35% cheaper per transition than the shared gate node in a 1 GHz toggle bench at
typical. The saving was false: with a 2u or 3u turn-on device the pull-up gate fell to
only 0.6 to 0.7 V within a 500 ps bit, so the pull-up impedance depended on the pattern.
The shared gate node was kept, because it swings rail to rail within every bit.
