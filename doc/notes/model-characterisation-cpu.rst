The characterisation took most of bench model's CPU
===================================================

Bench ``model`` characterises the blocks at its corner before it builds the
bank, and CI runs that characterisation nine times: bench ``model`` and its
planted fault at three corners each, and the training of bench ``lane`` at
three corners. It took 488, 436 and 581 CPU s at typical, slow and fast. About
60% of ngspice's time goes into evaluating the PSP transistors, so a deck costs
its transistor count times its Newton iterations. Every load stays in its deck,
and the time has to come from fewer time points, a shorter run or a cheaper
operating point.

The equaliser deck ran the forwarded clock only to set the references' mean.
Every corner of a PWL source is a breakpoint after which ngspice cuts the step
to a tenth, so the clock's edges held about 40% of the run's time points, and
the references took the first 14 ns to settle from the static pad of the
operating point. A 20 ns clock run (``clock_deck``) now measures the pad's mean
and the driver's impedance, and the equaliser deck holds the clock pad at that
mean. The references then start settled and the first slot follows after 1 ns.
The evaluating slicers on the combiner start reset and evaluate from 20 ps on,
because held evaluating from the operating point their latches have no unique
state (two gmin factors left them in two states). With every slicer reset,
source stepping alone finds the operating point in about 110 iterations, where
gmin stepping took about 1,300. ``spice.run`` runs a deck again with gmin
stepping if source stepping fails.

The sampler deck held most of its time points at its 10 ps longest step
between the clock edges. It now runs at the model's 40 ps, and the three
instants moved by 0.25 ps at most.

The delay sweep keeps its timeline. Its time points follow the edges in flight
through the three lines, so a longer step saves nothing, and only the data
pad's driver, line and termination, which connect to nothing of the clock path,
are left out.

CPU seconds of the characterisation, from bench ``model`` at each corner on the
schematic cells and the extracted ``rx_eq``:

.. list-table::
   :header-rows: 1

   * - Deck
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - clock pad and driver
     - 
     - 4
     - 
     - 2
     - 
     - 3
   * - equaliser codes
     - 229
     - 63
     - 213
     - 58
     - 240
     - 61
   * - line delays
     - 189
     - 156
     - 155
     - 99
     - 275
     - 206
   * - slicer offset
     - 10
     - 8
     - 9
     - 5
     - 9
     - 8
   * - sampling instants
     - 42
     - 30
     - 41
     - 20
     - 39
     - 31
   * - tempco
     - 11
     - 6
     - 10
     - 5
     - 9
     - 10
   * - rails
     - 8
     - 6
     - 8
     - 5
     - 8
     - 9
   * - characterisation
     - 488
     - 273
     - 436
     - 194
     - 581
     - 328
   * - whole bench
     - 552
     - 315
     - 488
     - 226
     - 643
     - 389

The machine was shared, and the decks that did not change read up to 45% apart
between these runs, so compare the changed decks only. Run back to back at
typical, the old characterisation took 417 CPU s (equaliser 177 s, delays
176 s, sampler 39 s) and the new one 303 s (clock 4 s, equaliser 81 s, delays
168 s, sampler 25 s). The delay sweep is now more than half of the
characterisation. Bench ``model``'s time limit is 24 minutes, three times the
fast corner's 389 s with a fifth to spare for a busy machine.

Noise of the figures
--------------------

A deck's figures have a spread that no design change causes. It was sized at
typical by running the old equaliser and delay decks again with a longest step
of 42 ps (a change that should not matter) and of 20 ps (the decks' own error).
Bench ``model``'s figures then came from the tables of each run.

.. list-table::
   :header-rows: 1

   * - Change against the old decks (typical)
     - 42 ps step
     - 20 ps step
     - This cut
   * - pulses, largest difference
     - 0.56 mV
     - 3.6 mV
     - 1.7 mV (3.9 mV in code 0)
   * - bases
     - 0.2 to 0.9 mV
     - -0.3 to -2.4 mV
     - 0.3 to 3.9 mV
   * - line delays
     - 3.5 ps
     - 10 ps
     - 1.8 ps
   * - ``eye_height_best_mv``
     - 250.02
     - 253.48
     - 248.05
   * - ``timing_margin_ui``
     - 0.6123
     - 0.5981
     - 0.6130
   * - trained ``qd`` and ``dll_lock_code``
     - 67, 68
     - 68, 69
     - 67, 68
   * - trained ``dsk`` that moved
     - 4 lanes by 1
     - 15 lanes by 1 or 2
     - 5 lanes by 1
   * - trained ``eq`` that moved
     - none
     - none
     - none

The old decks gave 250.04 mV, 0.6092 UI, 616 word clocks to error-free user
words after reset and 30 after wake. The bases moved most in the first codes,
where the old deck's references had not yet settled (``vref_eq`` fell from
929.7 to 927.7 mV over the first four slots at typical), and at slow the new
deck's pulse areas there are up to 5.7 mV larger. The pulses' remaining
difference comes mostly from the clock's time points, which refined the old
deck's steps. In codes 1 to 3 at typical the new equaliser deck moves by
4.5 mV between 40 and 20 ps steps, and the old one by 3.0 mV.

At slow, training gave 696 word clocks after reset as before, the same ``qd``
and ``eq`` codes, and ``dsk`` one code apart on eight lanes, and the margin
read 0.6012 against 0.5956 UI. At fast the cut moved the pulses by up to
3.6 mV, and training changed ``eq`` on six lanes and ``dsk`` on ten (by up to
3 codes), and gave 888 word clocks after reset against 824, with ``qd`` and
the lock code unchanged. The new pulses with the old delays, or the reverse,
each gave 824. The 42 ps run at fast gave 824, moved no ``eq`` code and moved
``dsk`` by one on six lanes.

What did not work
-----------------

* A longest step of 100 ps in the equaliser deck moved the pulses by up to
  11 mV, and Gear integration by 13 mV with more time points.
* Measuring 7 or 6 UI of each response instead of 8, with the fitted tail
  beyond, moved the tails by up to 4.3 and 9.5 mV, because they are not yet
  exponential there.
* The tempco deck keeps its 10 ps step. At 20 and 40 ps the line at code 64
  read 1185 and 1196 ps against 1179 ps and the tempco 279 and 519 ppm/K
  against 309 ppm/K.
* In the delay sweep a marker at 7.5 ns and code 0 held to 13 ns moved
  ``dsk`` by 3 ps at typical and by 7 to 10 ps at slow, because ``dsk`` is
  taken while the clock pad's mean still falls (946 to 931 mV over the run at
  typical) and ``vref`` follows it. Ending the run 1 ns after the last
  window's 5.5 ns instead of 2.5 ns put the slow ``qd`` edge at code 128 among
  the edges that the code change had spread, and it read 29 ps late.
* A relative tolerance of 2e-3 in the delay sweep moved each line by about
  30 ps. Other gmin factors and a shunt to ground either took longer or left
  the sweep's latches in other states, and source stepping fails there.
