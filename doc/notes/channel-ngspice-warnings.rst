ngspice passing a broken deck
=============================

A test deck with a resistor line that had no value ran to the end with exit status 0. ngspice dropped the element with only a warning and wrote an output file of zeros, which the reader accepted. The ngspice runner now fails on every log line that contains "warning" or "error", and a test keeps that case.

A related trap is that `ac lin 2 1e9 2e9` wrote one row, not two. The reader checks the row count against the requested points, so that case fails instead of passing silently. The tests use three or more points.
