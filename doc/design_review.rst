Design review
=============

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan and who worked concrete failing cases through it by
hand. Each fault below has been fixed in the plan and in the design. The last
column gives the test or run that covers it and what that run gave. Every
figure comes from the schematic netlists, simulated by ``signoff sim`` in the
bench named, unless it says otherwise. "Not yet run" means exactly that.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A fixed centring line cannot make half a UI at every corner, so the
       data clock lands on a crossing and the deskew loop walks to a rail.
     - high
     - Quadrature by a DLL: CKD is CKE through the ``qd`` line, a replica on
       the same code and a phase detector against CKEB lock two quadrature
       delays to an odd number of half periods.
     - Bench ``deskew_qd``: CKD sits 21.6, 32.2 and 17.4 ps past the ideal
       point at typical, slow and fast (row ``dll_ckd_position``, within
       ±50 ps); 22.3, 21.6 and 22.4 ps at -20, 27 and 105 °C at typical
       process, run once by hand. Logic-bench and model cases: not yet run.
   * - 2
     - Slicer outputs were sampled while still resolving, so a small-input
       bit is taken a cycle late.
     - high
     - Each slicer ends in a flop on the opposite phase of its own clock, and
       the demultiplexers take that flop's output.
     - Bench ``retimer`` (four slicers, 1 to 300 mV): 13, 4 and 8 of 144 bits
       wrong or late at slow, typical and fast, all at inputs of 1 and 2 mV;
       every bit from 5 mV up is right. Open, listed in ``signoff/pending``.
       Transistor lane at fast: 0 errors in 158 bits.
   * - 3
     - Binary codes glitch the clocks at carries.
     - high
     - Thermometer codes: one unit switches at each step, in the lines and in
       the equaliser's DAC.
     - Bench ``deskew`` steps the code one unit at a time with the clock
       running: largest step 15.8 ps at slow. The dynamic bench with the skew
       between code bits swept, and an ``eq`` step during data: not yet run.
   * - 4
     - A single 40 ns pole leaves ``vref`` 82 mV off when the lane starts
       comparing, and a held ``vref`` leaks away in idle.
     - high
     - RC filter with capacitors split between ``vddt`` and ``vss`` (built
       with three sections, because two could not meet ripple at fast and
       settling at slow together); receive clocks wait for ``vref`` at wake.
     - Bench ``vref``: settles to 2 mV in 31.8, 37.9 and 25.8 ns and ripples
       0.45, 0.24 and 0.87 mV at typical, slow and fast. Lane bench, from
       power-up: ``vref`` is 13.2 mV below the clock's mean at the first
       compared bit (70 ns) at typical, 14.1 at slow and 10.0 at fast, because
       the equaliser's high-pass bias node charges from ``vref``; open. Logic
       and model wake cases: not yet run.
   * - 5
     - The bank decoupling rings near 400 MHz with a Q of 10, so drivers in
       phase give up to 300 mV of droop.
     - high
     - 200 pF a lane behind an rppd (2 ohm, the low end of the damping range),
       ``vddt`` decoupled the same way.
     - Bench ``droop`` at slow: 42.9 mV worst (step 29.8, 00111 36.7,
       0000111 42.9, PRBS7 42.6 mV). Bench ``tx_decap`` prints the cell's
       capacitance and its resistance at 400 MHz and 1 GHz; the rail impedance
       sweep from 10 MHz to 3 GHz is not yet recorded.
   * - 6
     - ``vref`` followed ``vddt`` twice as much as the pads.
     - medium
     - Filter capacitors split between ``vddt`` and ``vss``; the equaliser's
       high-pass bias node likewise, through a ``vddt`` port on ``rx_eq``.
     - Bench ``eq_supply``: 26.8, 27.4 and 19.5 dB at typical, slow and fast
       (row ``eq_supply_rejection``, at least 20 dB), so fast misses by 0.5 dB
       and stays open. Lane at slow with every aggressor in phase: not yet
       run.
   * - 7
     - The deskew range left too little room past one UI at fast.
     - medium
     - Range target 800 ps at fast; training moves the lock by one UI near an
       end.
     - Bench ``deskew``: 692 ps at fast, short of the 800 ps target but above
       the specification's 500 ps. Logic-bench case: not yet run.
   * - 8
     - Four slicers on one node kick each other by 13 to 25 mV.
     - medium
     - Neutralising devices on each slicer's input pair.
     - Bench ``retimer``: 1.24, 0.72 and 0.95 mV at slow, typical and fast
       (row ``slicer_kick``, at most 5 mV).
   * - 9
     - Retraining after a repair pushes reset past 2,000 word clocks.
     - medium
     - All 17 lanes train at once; a repair only remaps and checks.
     - Logic-bench repair case: not yet run, the logic is not built.
   * - 10
     - The driver could not hold 50 ohm within ±15% untrimmed.
     - medium
     - At least 75% of each slice in rppd.
     - Bench ``driver``: pull-up 51.1, 58.4, 44.7 ohm and pull-down 50.6,
       57.8, 45.5 ohm at typical, slow and fast; launch 597, 528 and 660 mV;
       rppd share at least 79.7%.
   * - 11
     - The CPU cost of a transistor lane was unmeasured.
     - medium
     - Measure seconds a bit on a 20-bit lane first.
     - ``make lane-cost`` (24 bits at typical): 7.35 CPU s a bit with a 4 ps
       longest step, 4.1 to 4.9 s with 10 ps (the second figure with three
       other lanes running beside it). The lane bench was sized from it: 140
       bits of start-up, 136 compared and 24 of margin. The lane prints its
       CPU seconds a bit at every corner; ``signoff run`` prints the time of
       each check, not of each bench and corner.
   * - 12
     - Word alignment was never trained, and at wake the receiver can lose a
       clock cycle.
     - high
     - Framing step with bit slip in training; the forwarded clock restarts
       before the receive clocks are enabled.
     - Bench ``clkrx_wake`` at typical, slow and fast: no lost cycle and no
       pulse under 486 ps for ``en`` rising at four phases, with ``en`` held
       low across a 20 ns clock stop. Logic-bench framing case: not yet run.

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan after the first review. Each held
for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 13
     - Before deskew lock, the pairing count cannot tell odd from even ``k``
       when CKE happens to sit near a bit centre, because both pairings hold
       the same bit.
     - high
     - After DLL lock, a flop clocked by CKD samples CKE. It reads 1 for even
       and 0 for odd ``k``, with about 250 ps of margin.
     - The flop is in ``rx_lane`` (output ``pairing``); the logic that uses it
       is not built.
   * - 14
     - Wake enables the receive clock while it toggles, so a runt pulse or
       missed cycles rotate every word.
     - high
     - A clock gate in ``rx_clkrx`` synchronised to the received clock, and a
       new word alignment from a framing burst at each wake.
     - The gate is built (bench ``clkrx_wake``, see fault 12). Realignment at
       wake is part of the logic, which is not built.
   * - 15
     - Training, repair and idle state cannot cross between the two dies, so a
       repair on the receiving die leaves the transmitting die sending on the
       broken lane.
     - high
     - A small two-way sideband for training step, repair map and idle
       requests; the logic bench runs two separately reset instances.
     - Not built; the logic does not exist yet.
   * - 16
     - Lanes are framed one by one, so the 16 lanes can deliver words from
       different cycles together.
     - high
     - A marker longer than the largest lane skew on every lane, and each
       FIFO's read pointer moved until the markers coincide.
     - Not built; the logic does not exist yet.
