Crossed corners
===============

The locked corners pair slow devices with low supply, high temperature and
slow passives, and fast devices with the opposite. The crossings below pull
those apart. Each block's shortest benches were run once at each crossing with
``signoff sim bench/crossed.toml BENCH --corner CROSSING``, on the schematic
netlists, outside CI. After the equaliser was scaled to twice its current and
redrawn, ``ctle``, ``eq_linearity``, ``eq_supply`` and ``eq_step`` were run
again on its extracted netlist with the lane's slicers on its outputs, and
their rows say so. The other benches with the equaliser in them (``vref``,
``vref_data``) were not run again and show the figures of the cells before. A row that holds only at one locked corner (droop at
slow) is still shown against its limit here.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22 22

   * - Crossing
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_passive_fast``
     - ``fast_passive_slow``
   * - Process, supply, temperature, passives
     - ss, 1.14 V, -20 C, wcs
     - ff, 1.14 V, 105 C, bcs
     - ss, 1.14 V, 105 C, bcs
     - ff, 1.26 V, -20 C, wcs
   * - ``driver``, pull-up and pull-down
     - 56.6 and 55.0 ohm, met
     - 46.6 and 48.9 ohm, met
     - 50.9 and 50.4 ohm, met
     - 52.2 and 53.0 ohm, met
   * - ``tx_lane``
     - 0 errors in 32 bits, met
     - 0 in 32, met
     - 0 in 32, met
     - 0 in 32, met
   * - ``droop`` (60 mV)
     - 43.8 mV
     - 51.5 mV
     - 45.7 mV
     - **63.8 mV**
   * - ``demux`` and ``demux_div``
     - met
     - met
     - met
     - met
   * - ``ckbuf`` skew (5 ps)
     - 2.85 ps
     - 2.37 ps
     - 2.01 ps
     - 0.91 ps
   * - ``slicer`` resolution (450 ps)
     - 326 ps
     - 220 ps
     - 324 ps
     - 188 ps
   * - ``deskew`` range, step, duty
     - 1528, 13.4, 6.3 ps, met
     - 773, 7.2, 3.8 ps, met
     - 1278, 11.2, 4.5 ps, met
     - 750, 7.2, 2.5 ps, met
   * - ``retimer``, errors from 1 to 300 mV
     - 0
     - 0
     - 0
     - 0
   * - ``deskew_qd``
     - **no operating point**
     - CKD -1.6 ps, duty 9.5 ps, met
     - not run
     - not run
   * - ``ctle``, code 15, code 0, step, extracted
     - 7.54, -3.29, 0.28 dB, met
     - 7.26, -2.46, 0.22 dB, met
     - 7.36, -2.46, 0.23 dB, met
     - 7.37, -3.32, 0.28 dB, met
   * - ``eq_linearity`` (10%), extracted
     - 5.3%
     - **16.0%**
     - 4.9%
     - **23.7%**
   * - ``eq_supply`` (20 dB), extracted
     - 21.7 dB
     - 21.3 dB
     - 20.9 dB
     - 22.0 dB
   * - ``eq_step``, extracted
     - met
     - **idle 1.68 uA** (1 uA)
     - met
     - met
   * - ``vref`` settling (40 ns), ripple (1 mV)
     - 38.9 ns, 0.23 mV
     - 26.9 ns, 0.67 mV
     - 26.9 ns, 0.68 mV
     - 39.785 ns, 0.25 mV
   * - ``clkrx`` duty (10 ps)
     - **43.1 ps**
     - **-23.7 ps**
     - 6.65 ps
     - -8.8 ps
   * - ``clkrx_swing`` duty (10 ps)
     - **56.7 ps**
     - -9.6 ps
     - **35.8 ps**
     - 4.1 ps

The first-cut clock receiver fails three of the four crossings, because its
threshold moves with the diode voltage of its mirror (notes
rxclk-clkrx-threshold and rxclk-clkrx-threshold-second). It now takes
``vref`` through a local filter, which keeps its kick off the shared
reference, so ``vref`` meets its ripple row at every crossing. The retimer's
late bits went with the latch that replaced its flop (note
slicer-small-input). The retimer and ``vref`` rows above were run again on
those cells; the other rows come from the cells before them. The equaliser's linearity
misses where fast devices meet high temperature or slow passives, at code 0
alone (note eq-linearity-fast-devices). With ``en`` low the scaled equaliser
leaks 1.68 uA at ``fast_hot_low``, about twice its 0.91 uA before the scaling
doubled every device of its current path,
against the 1 uA of its own row, which holds at the three locked corners. Each miss stands in ``signoff/pending``
under a ``crossed-`` key. ``clkrx_wake``, ``demux_phase``, the slicer's offset
samples, the model and the transistor lane were not run at the crossings.
