Logic synthesis stuck in ABC
============================

The first synthesis of `ottra_rx` ran ABC for over 20 CPU minutes without finishing, in the SAT sweep (`&fraig -x`) of the default script of the generic mapping inside `synth`, on about 84,000 AND nodes from the 17 lanes' counters and comparators. `make rtl-cells` now runs `synth -noabc` and maps once to the kit's cells with a script without the sweep (`strash; dc2; &dch -f; &nf`), which takes about 2 CPU minutes for both tops.
