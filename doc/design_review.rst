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
     - Bench ``deskew_qd``, with the lane's loads and the lock found by the
       phase detector with the codes held: CKD sits -2.2, -1.8 and -1.4 ps
       from the ideal point at typical, slow and fast (row
       ``dll_ckd_position``, within ±50 ps). The figures of 22.3, 21.6 and
       22.4 ps at -20, 27 and 105 °C at typical process were taken by hand
       before the replica was matched. Logic-bench and model cases: not yet
       run.
   * - 2
     - Slicer outputs were sampled while still resolving, so a small-input
       bit is taken a cycle late.
     - high
     - Each slicer ends in a flop on the opposite phase of its own clock, and
       the demultiplexers take that flop's output.
     - Bench ``retimer`` (four slicers, 1 to 300 mV): every bit from 5 mV up
       is right at the three corners (row ``retimer_errors``). The flop is now
       a latch that is open while ``ck`` is low, so a decision that settles
       during precharge is still taken in its own cycle, and two 0.5 um PMOS
       dummies on the SR latch's outputs balance the load that its NAND
       pull-ups put on the StrongARM, which had left about 1 mV of memory of
       the last decision (note slicer-decision-memory). At 1 and 2 mV no bit
       is lost at typical, slow and fast, and none at the four crossings,
       which were run before the dummies were added.
       Transistor lane at fast: 0 errors in 158 bits.
   * - 3
     - Binary codes glitch the clocks at carries.
     - high
     - Thermometer codes: one unit switches at each step, in the lines and in
       the equaliser's DAC.
     - Bench ``deskew`` steps the code one unit at a time with the clock
       running: largest step 13.5 ps at slow. The dynamic bench with the skew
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
       the equaliser's high-pass bias node charged from ``vref``. The lane now
       starts its slow nodes from a characterisation of the front end: the
       error is 4.3, 3.8 and 5.2 mV at typical, slow and fast (row
       ``lane_vref_error``, within 5 mV). Logic bench, case ``wake``: passes;
       bench ``model``, wake from idle: 30 word clocks at every corner.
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
     - Bench ``deskew``: 614 ps at fast, short of the 800 ps target but above
       the specification's 500 ps; larger unit loads lose the clock or the
       duty limit at slow (note deskew-range-fast). Logic bench, case
       ``temperature``: passes on the slow tables (105 to -20 C), and on the
       fast tables with skews spread across 1.2 UI four lanes end at a
       ``dsk`` rail. Open.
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
     - Logic bench, case ``repair`` (lanes 0, 8 and 15): 718 to 785 word
       clocks on the typical tables and passes on the slow tables; on the
       fast tables with skews spread across 1.2 UI it fails with the deskew
       range of fault 7.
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
       each check, not of each bench and corner. The clean-clone run on
       a9f2d90 gave 3.71, 3.21 and 3.88 CPU s a bit at typical, slow and fast,
       with a 20 ps step on KLU, against 2 wanted (note lane-cpu-profile).
   * - 12
     - Word alignment was never trained, and at wake the receiver can lose a
       clock cycle.
     - high
     - Framing step with bit slip in training; the forwarded clock restarts
       before the receive clocks are enabled.
     - Bench ``clkrx_wake`` at typical, slow and fast: no lost cycle and no
       pulse under 486 ps for ``en`` rising at four phases, with ``en`` held
       low across a 20 ns clock stop. Logic bench, case ``wake`` (wakes that
       drop one and two forwarded-clock cycles, random divider phases): user
       words right after each wake, 30 word clocks at worst.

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
     - The flop is in ``rx_lane`` (output ``pairing``). Logic bench, case
       ``pairing``: locks at both parities of ``k`` with CKE near a bit
       centre.
   * - 14
     - Wake enables the receive clock while it toggles, so a runt pulse or
       missed cycles rotate every word.
     - high
     - A clock gate in ``rx_clkrx`` synchronised to the received clock, and a
       new word alignment from a framing burst at each wake.
     - The gate is built (bench ``clkrx_wake``, see fault 12). The logic
       realigns every lane from a framing burst at each wake, comparing all 16
       positions (logic bench, case ``wake``).
   * - 15
     - Training, repair and idle state cannot cross between the two dies, so a
       repair on the receiving die leaves the transmitting die sending on the
       broken lane.
     - high
     - A small two-way sideband for training step, repair map and idle
       requests; the logic bench runs two separately reset instances.
     - Built as levels with a ``ready`` each way (``rtl/ports.md``). Logic
       bench, cases ``core_reset`` and ``chiplet_reset``: pass.
   * - 16
     - Lanes are framed one by one, so the 16 lanes can deliver words from
       different cycles together.
     - high
     - A marker longer than the largest lane skew on every lane, and each
       FIFO's read pointer moved until the markers coincide.
     - Logic bench, case ``alignment`` (random divider phases per lane): the
       16 logical lanes deliver one word from one cycle.

Second round: logic, model, benches, layout and flow
----------------------------------------------------

The plan's sections on the logic, training and wake, the model, the CPU budget
of the benches, the layout and the flow were reviewed after the first lane, by
reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 17
     - The logic could not fit its cell budget: 4,607 thermometer flops with
       a next-state gate each already made about 12,500 cells.
     - high
     - Bank DLL, one ``qd`` for all 17 lines; each lane keeps ``dsk`` and
       ``eq``.
     - ``make rtl-cells`` (Yosys, typical standard cells): 1,890 cells in
       ``ottra_tx`` and 50,163 in ``ottra_rx``, 52,053 in all, about four
       times the plan's figure. The receive FIFOs, edge histories and the
       per-lane ``dsk`` registers dominate. Open: the row and column ``dsk``
       and smaller FIFOs come with the flow.
   * - 18
     - The DLL started at code 0 took the nearest lock point, which lies at
       the unstable point at slow and below code 0 when hot at typical.
     - high
     - Sweep ``qd`` over its range, note every lock point, take the one
       nearest mid-range and at least 28 units from an end, then track.
     - Logic bench, training case on the typical tables: ``qd`` 70. Bench
       ``model``: lock codes 70, 60 and 47 at typical, slow and fast (trained ``qd``). The
       transistor lane's ``pd`` high fraction: 1.0, 0.99 and 1.0.
   * - 19
     - A core-die reset while the chiplet ran corrupted data silently.
     - high
     - A ``ready`` level each way, the repair map re-read after reset, a
       stalled FIFO write pointer counts as a lost clock, and either loss
       freezes the loops and retrains.
     - Logic bench, cases ``core_reset`` and ``chiplet_reset`` (each die reset
       alone for 1 us after a repair of lane 8): pass on the typical tables.
   * - 20
     - The CI budget left out the faults and the drawn block's configuration.
     - medium
     - A CPU table with every bench and fault, faults aimed at short benches.
     - ``.ci/run`` prints the CPU minutes of the whole run: 135.1 minutes
       on the clean-clone run of a9f2d90 (148.1 on 6dcbcc3), with the
       README's table of every
       bench at every corner. It was 174.2 minutes at the drawn equaliser's
       landing, against 154.3 before the
       equaliser was drawn, because every bench with it now simulates its
       extracted netlist and ``signoff/rx_eq.toml`` runs beside the models
       configuration. The three faults of the models configuration rerun
       bench ``driver`` (3 CPU s a corner), bench ``reset`` (2 CPU s) and
       bench ``model`` (about 3 CPU minutes a corner), 630 s in all; the
       layout fault reruns LVS in 3 s.
   * - 21
     - The transmit gearbox crossed from the word clock to the 250 MHz clock
       with neither a FIFO nor a synchroniser.
     - medium
     - The core die's word clock is the 250 MHz clock divided by two inside
       ``ottra_tx``, a generated clock, so the gearbox is a timed path.
     - Built so in ``ottra_tx``. The flow bench that times it is not built
       yet.
   * - 22
     - ``rx_eq``'s port list lacked ``vddt``.
     - low
     - ``vddt`` is a port of the cell.
     - ``signoff run signoff/rx_eq.toml``: LVS matches 211 devices and 23
       ports, ``vddt`` among them, on the drawn block (extracted).

Review of the first lane
------------------------

After the first lane landed, its cells, levels, benches, measurements and
sign-off configuration were read, and some cells were run alone at the corners
and crossings named. Each finding below was checked with the shortest bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run, and result
   * - 23
     - Data moved ``vref``: the equaliser's high-pass current returned into it,
       37 mV peak to peak at typical, 12 to 18 ps of clock jitter.
     - high
     - ``rx_vref`` holds two filters on the clock pad, ``vref`` for the clock
       receiver alone and ``vref_eq`` for the equaliser; the equaliser's
       high-pass bias comes from a unit current, not from the reference.
     - Bench ``vref_data`` (front end behind the channel, every aggressor
       switching): ``vref`` moved 8.2 mV peak to peak, because it follows half
       of ``vddt`` by design, as the pads do (fault 6), and ``vddt`` moved
       16 mV. ``vddt`` now has its own decoupling, ``rx_decap`` (note
       vref-rail-decoupling), and the lane starts the channel's skin rungs
       at their DC current (note lane-line-start). ``vref_data``: 2.97, 3.03
       and 2.94 mV. Lane row ``lane_vref_pp``: 3.0, 2.9 and 3.7 mV at
       typical, slow and fast, met.
   * - 24
     - The clock receiver switches 10 to 13 mV below ``vref``, about 26 ps of
       duty error with the channel's swing.
     - high
     - A second pair against the amplifier's own balance point, tails from
       ``iref`` and a duty-cycle loop were built and withdrawn (note
       rxclk-clkrx-threshold).
     - With the repair: ``clkrx_swing_duty`` 0.4, 4.3 and -3.7 ps and 5.3 ps
       sigma over 30 samples, but the shortest wake pulse fell to 378 ps at
       slow, the clock stopped at ss and -20 C, and fast training saturated
       ``dsk``. Three more designs (the first cut on an ``iref`` tail, a
       mirror amplifier with a replica output stage, a replica-biased
       resistive stage) were built and withdrawn (note
       rxclk-clkrx-threshold-second). The first cut stays, with its
       reference behind a local filter: ``clkrx_swing_duty`` 14.7, 37.7 and
       4.2 ps at typical, slow and fast, and 140 ps at three sigma over 30
       samples (row ``clkrx_mismatch_duty``). Open, both listed.
   * - 25
     - The equaliser limited instead of equalising: its direct pair was
       linear to about 100 mV.
     - high
     - Each of 19 units has its own direct and high-pass pair with
       degeneration in every source, now 40 uA and 4 kohm (finding 37).
     - Bench ``eq_linearity`` at slow, extracted, on the lane's slicers:
       7.4% at worst over codes 0, 8 and 15 (row, at most 10%). At ff with
       passives wcs, code 0 gives 23.7% (crossed corners, listed).
   * - 26
     - The DLL's lock was set by two unmatched offsets, 30 to 70 ps and 31 to
       63 ps.
     - medium
     - The replica's buffer carries a dummy of CKD's fan-out, and CKEB reaches
       the detector through one unloaded stage.
     - Bench ``deskew_qd`` with the lane's loads: CKD -2.2, -1.8 and -1.4 ps
       from the ideal point; the replica is within 11.5 ps of the line. The
       model's pulse now carries the lane's slicers and multiplexer, and its
       detector instant is a rising input's (notes model-slicer-load and
       model-detector-instant). The lane holds the DLL's lock point from
       training, the upper of the two codes its loop alternates between.
       Lane, CI run of a9f2d90: ``ckd_from_eye_centre_ui`` -0.045, -0.091
       and -0.001 UI and ``dll_pd_high_fraction`` 0.51, 0.48 and 1.0 at
       typical, slow and fast. The fast corner stays open
       (``lane_dll_dither_fast``).
   * - 27
     - Code-dependent duty error in the lines, 18.1 ps at slow.
     - medium
     - Bits interleaved so that the two inverters of a stage never differ by
       more than one unit, and the stage's PMOS widened to 3.8 um.
     - Row ``deskew_duty`` at every corner: 3.5, 6.2 and 2.9 ps. The
       quadrature line with the lane's loads (row ``deskew_qd_duty``) gives
       24.0 ps at slow, open. Its cause is the edge clock buffer's slow
       edges; a wider buffer met the row but moved the trained ``qd`` off
       the lane's lock, and was withdrawn (note deskew-qd-duty-slow).
   * - 28
     - The equaliser's enable switch left 59 mV of compliance on ``iref``.
     - medium
     - ``rx_bias`` gates the reference at its source; every bench feeds
       ``iref`` through a PMOS mirror.
     - ``rx_bias`` at ss, -20 C and 1.14 V: the pin at 0.56 V, the tail within
       1.5% of an ideal 50 uA.
   * - 29
     - The SR latch passes a 0 through two gates and a 1 through one;
       ``rx_term`` returned its rppd body to ``vddt``.
     - low
     - ``rx_term`` has a ``vss`` port. Retiming from a symmetric output was
       tried in five forms and withdrawn (note slicer-retimer-symmetric).
     - Every variant lost 22 to 86 bits at slow in bench ``retimer``. The
       flop was then replaced by a latch open while ``ck`` is low, which
       loses no bit from 2 mV up at any corner (finding 2).
   * - 30
     - The eye rows counted as met from the schematic.
     - high
     - Until the layout, the lane printed its eye under schematic names held
       by own rows. ``rx_eq`` is now drawn and every bench simulates its
       extracted netlist, so the lane prints ``eye_height_mv`` and
       ``eye_width_ui`` for the locked rows.
     - Bench ``lane`` at slow, extracted equaliser: 291 mV and 0.88 UI,
       0 errors in 136 bits, CI run of a9f2d90 (doc/equaliser_layout.rst).
   * - 31
     - Benches without a row never ran in CI.
     - high
     - The peaking rows read bench ``ctle`` on the extracted equaliser;
       ``demux_pd`` and ``tx_decap`` have rows; ``eq_codes`` and the
       demultiplexer sweep are make targets.
     - ``ctle`` at slow, extracted, on the lane's slicers: 7.71 dB at code
       15, -3.13 dB at code 0, smallest step 0.29 dB (schematic 8.66, -2.28
       and 0.29 dB).
   * - 32
     - The reference bench left ``vref`` unloaded.
     - high
     - Bench ``vref`` loads both filters with their real loads.
     - Ripple 1.20, 0.84 and 1.68 mV at typical, slow and fast, over the 1 mV
       row at typical and fast, from the clock receiver's input pair. The
       receiver now takes ``vref`` through about 12 kohm and 48 fF of its
       own: ripple 0.41, 0.22 and 0.78 mV, met at every corner and crossing
       (note rxclk-vref-local-filter).
   * - 33
     - ``frame()`` never said which slips it used, and nothing showed that the
       logic can take the odd streams at every divider phase.
     - medium
     - The lane prints the order and slips. ``rx_lane`` brings out ``rxclkx``,
       the CKDB chain's clock.
     - Bench ``demux_phase`` at every corner and phase: at least 1623 ps of
       setup and 2164 ps of hold on the edge of the chain that drives each
       bit. Against ``rxclk`` alone, one phase leaves 110 ps at slow.
       ``ottra_rx`` now takes the odd streams on ``rx_clkx`` into a FIFO of
       their own, and the logic bench's lane model changes each output within
       its measured window, so a wrong edge fails case ``training`` at every
       corner (note rtl-rxclkx-capture).
   * - 34
     - Pending rows hid new failures at other corners; some rows ran at one
       corner only.
     - medium
     - ``deskew_duty``, ``ckbuf_skew`` and the slicer's resolution run at
       every corner; ``retimer_errors`` is split at 5 mV.
     - Every bit from 5 mV up is right at every corner. A row of kind models
       is one item over its corners, so a row that fails at one corner is
       listed whole, with its corners named.
   * - 35
     - CI cost about 220 CPU minutes.
     - high
     - The lane starts its slow nodes from a characterisation of the front
       end and compares after 60 bits; offset samples take an 8-step
       bisection; the demultiplexer bench keeps its nominal run.
     - Slicer offset sample 72 to 145 CPU s before, about 11 after. Lane
       19.6, 15.9 and 20.5 CPU minutes a corner, training included. CI: 135.8 CPU minutes.
       After the drawn equaliser (174.2 minutes) the block benches were cut
       again and the lane moved to KLU: 148.1 CPU minutes on the clean-clone
       run of 6dcbcc3, lane 19.2, 17.6 and 21.1 minutes a corner. With the
       scaled equaliser, 135.1 CPU minutes on a9f2d90, lane 16.7, 14.9 and
       17.6. CI still misses 120 minutes (note ci-cpu-budget).
   * - 36
     - ``lane.figures()`` and the decks' measurements had no tests.
     - medium
     - Known answers on synthetic waves, and stand-in decks in
       ``tests/cases/`` for the slicer offset, droop, deskew range and step,
       and ``vref`` settling.
     - ``make test`` runs them with pytest.
   * - 37
     - The peaking rows were met on a stand-in load of 20 fF and 10 fF a side.
       On the lane's four slicers, about 74 fF a side, the combiner's output
       pole fell to about 480 MHz: 4.09 dB at code 15 at slow, extracted, and
       19.66 dB of supply rejection at slow.
     - high
     - Every bench with ``rx_eq`` takes the lane's slicers and wire from
       ``bench/eq_load.inc``. The combiner carries twice the current at half
       the load, 1 kohm, with two-finger pairs about one drain; the layout
       was redrawn with short output tracks away from the inputs, and the
       last section of ``vref_eq`` was resized (notes eq-output-pole and
       layout-rx_eq-scaled).
     - CI run of a9f2d90, extracted: ``ctle`` 7.71 dB at code 15, -3.13 dB at
       code 0, smallest step 0.29 dB at slow; ``eq_supply`` 22.8, 21.3 and
       20.6 dB at typical, slow and fast; lane eye at slow 291 mV and
       0.88 UI. At the four crossed corners ``ctle`` gives 7.26 to 7.54 dB at
       code 15 (``signoff sim``, doc/crossed_corners.rst).
   * - 39
     - At fast the deskew line cannot hold every lane skew over temperature.
     - high
     - Open; the README gives the lane skews that each training figure
       assumes.
     - Logic bench, fast tables: a lock point exists for 268 of every 500 ps
       of skew; ``logic_failures`` pending.
