The clock receiver started late in the delay sweep
==================================================

The delay sweep follows one long clock pulse, the marker, from the transmit
clock through every stage, so that a delay longer than a period is counted
whole. With the withdrawn clock receiver biased from ``iref_clk``, CKE gave no
edge until about 11.8 ns after the start of the run at typical, where it had
begun at 5.7 ns with the receiver's own bias. The marker at 6.5 ns was
swallowed and the sweep found nothing to follow. The marker now leaves the
transmitter at 13.5 ns and code 0 is held until 19 ns, which costs about 7 ns
more of the run.
