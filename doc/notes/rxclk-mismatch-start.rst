Clock receiver mismatch bench keeps its settling
================================================

Bench ``clkrx_mismatch`` runs 24 ns on steps of up to 8 ps and times cycles 1
and 4 after 18 ns. The first 18 ns let the pad filters of ``rx_vref`` settle
(time constant about 8 ns), and the nominal sample's duty still moves by
0.2 ps a cycle when it is read. It reads 14.45 ps from cycle 50 on, 1.1 ps
below the figure.

A start 14 ns into that settling was tried. Seven filter nodes were set by
``.ic`` to the nominal run's state at 14 ns at typical, each moved by a share
(0.47 to 0.86, fitted on samples 3, 15 and 16) of the sample's own pad offset,
which a DC operating point read first. The run then took 9 ns. The 30 samples
gave 139.732 ps at three sigma against 139.730, no sample moved by more than
0.075 ps, and they took 77 CPU s instead of 173 s (``signoff sim ... -j 1``,
schematic).

It was not kept. The start values are a fit to the present receiver and
filter at one corner, so any change to ``rx_vref`` or ``rx_clkrx`` would
leave them stale without any check failing, and at slow and fast the same
start moved the nominal duty by 2 ps and 0.7 ps. The row is open and its
figure is 7 times its limit, so 96 CPU s a run do not pay for a start that
must be fitted again with every repair of the receiver.

A run that ends inside the timed cycles now fails, which a known-answer case
in ``tests/test_decks_clkrx.py`` checks.
