Lane alignment time-out shifted every lane
==========================================

On the slow tables, with every case run in turn, case ``repair`` failed for
lane 15: all 16 other lanes failed the framed PRBS check with 64 errors each,
and the chiplet flagged every lane. Lane 15, beyond reach, never saw the
marker that precedes the PRBS words, so the alignment was applied at its
time-out, seven words after the first marker. The two-bit delays of the other
lanes wrapped to the values of an apply at three words, while the payload
started four words later, and every lane was compared four words off.

While training, the alignment now times out three words after the first
marker, which is the largest spread that the two-bit delays can take up. A
lane that misses the marker then fails on its own. The time-out at seven words
is kept at start and wake, where the apply waits for its phase.
