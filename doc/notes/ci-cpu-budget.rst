CI misses its 120 CPU minutes
=============================

CI may spend 120 CPU minutes before the logic's flow, so that a machine of two
cores finishes within its 120 minutes with the flow's 40 on top. The
clean-clone ``.ci/run`` of commit 6dcbcc3 took 148.1 CPU minutes (29.9 minutes
on eight cores), against 174.2 at the drawn equaliser's landing. The run of
41e689a just before it, with the same benches and the same figures to the last
digit, took 137.1, so the same work moves by about 8% with the machine, and
the miss is 17 to 28 minutes. The README's CPU section gives every bench at
every corner from the run of 6dcbcc3.

Where the time goes
-------------------

.. list-table:: CPU minutes of the run on 6dcbcc3
   :header-rows: 1

   * - Part
     - CPU minutes
   * - Bench ``lane``, three corners: transistor transients of 200 bits
     - 42.2
   * - Bench ``lane``: characterisation and training on the model
     - 12.2
   * - Bench ``lane``: start-up characterisation of the front end
     - 3.6
   * - Bench ``model``, three corners
     - 13.7
   * - Block decks, 25 benches
     - 64.5
   * - Faults (``model`` at typical, ``driver``, ``reset``)
     - 4.4
   * - Logic bench and reset test
     - 1.1
   * - ``signoff/rx_eq.toml``
     - 0.5
   * - Setup, netlists, layout, logic bench build and pytest
     - 5.9

Every row holds the same corners, bits and samples as before. The block
benches were cut where their measurements allowed, each in its own note:
a transient that ends at its last reading, a longer time step that no figure
moves with, and a start from the running state. The largest, by CPU minutes
over their corners, moved as follows (the earlier figures are the wall
minutes of the loaded run that first showed the problem, so only the order of
size compares).

.. list-table:: Block benches before and after
   :header-rows: 1

   * - Bench
     - Before, wall minutes under load
     - After, CPU minutes
     - Notes
   * - ``deskew_qd``
     - 26
     - 10.6
     - deskew-qd-operating-point, deskew-qd-bench-cpu
   * - ``clkrx_wake``
     - 24.5
     - 4.3
     - rxclk-bench-steps, rxclk-wake-step
   * - ``vref_data``
     - 22.6
     - 9.9
     - vref-bench-length, vref-data-start
   * - ``deskew``
     - 16.1
     - 4.6
     - deskew-bench-cpu
   * - ``vref``
     - 15.3
     - 9.8
     - vref-bench-length
   * - ``slicer``
     - 15.1
     - 2.4
     - slicer-bench-steps
   * - ``eq_step``
     - 14.7
     - 2.5
     - eq-bench-cpu

Cuts that were measured and not kept
------------------------------------

#. A cache of the corner's characterisation under ``build/``, so that benches
   ``model`` and ``lane`` compute it once a corner. It gave the same tables,
   codes and figures, and would save about 13 CPU minutes a run, but the plan
   keeps every bench self-contained (OTTRA architecture, section Benches and
   rows: benches share no results), so it was left out.
#. The characterisation's delay sweep from the running state (note
   model-delay-sweep-start). It saved 8% of the sweep and moved the trained
   ``dsk`` of the lane that bench ``lane`` takes.
#. Bench ``vref_data`` from the clock's mean (note vref-data-start). It saved
   about 30 CPU s a corner, but both rows then read 0.1 to 1 mV less, because
   the present window still holds the clock line's settling.
#. Bench ``clkrx_mismatch`` from a fitted filter state (note
   rxclk-mismatch-start). It saved 96 CPU s a run, but its start values fit
   one receiver at one corner.
#. A shorter start-up of the transistor lane (note lane-startup-length).
   Below 60 bits ``vref`` and the DLL's phase detector have not settled, so
   ``vref_pp_mv`` and ``dll_pd_high_fraction`` leave their noise.
#. A transistor lane at 2 CPU s a bit (note lane-cpu-profile). The receiver's
   2,115 PSP devices are evaluated on every Newton iteration, and five
   attempts (longer steps, looser tolerances, a cheaper channel, a model
   compiled here, bypass) either moved the clock edges or saved nothing.

What is left
------------

The lane's transients alone take 42 CPU minutes at 3.9 to 4.5 CPU s a bit,
and the characterisation, run once in each of benches ``model`` and ``lane``,
takes 26. Either the lane at 2 s a bit or one characterisation a corner would
bring CI under 120 minutes, and neither can be had without a change to the
lane's circuits or to the plan's bench structure.

After the equaliser was scaled
------------------------------

The clean-clone run of a9f2d90 took 135.1 CPU minutes in 24.4 minutes on
eight cores. The lane costs 3.2 to 3.9 CPU s a bit, 14.9 to 17.6 minutes a
corner, where the run of 6dcbcc3 gave 3.9 to 4.5 s and 17.6 to 21.1 minutes.
Benches ``vref``, ``vref_data`` and ``eq_step`` now carry the lane's four
slicers on each equaliser copy and cost 14.0, 12.5 and 5.7 minutes over their
corners, against 9.8, 9.9 and 2.5. CI still misses 120 minutes by about 15.
