Delay sweep from the running state
==================================

The characterisation's delay sweep (``ottra/model/characterise.py``) takes
over half of bench ``model``'s CPU, so it was run from the clock's running
state to shorten it. The clock run
measured the mean of the driver's pad too (870.9 mV at typical), an ``.ic``
held ``clock_tx`` there for the operating point, so that every skin rung of
the line started with its DC current, and the wave started high and fell at
once, as the driver did from the operating point. The pad's mean then read
931.7 and 929.9 mV over the first 4 ns, where the sweep's pad mean falls from
945.8 to 931.0 mV over its whole run. The marker moved from 13.5 to 5.5 ns and
the run from 32.5 to 24.5 ns.

.. list-table:: Delay sweep at typical, schematic cells and extracted ``rx_eq`` (ps)
   :header-rows: 1

   * - Figure
     - Sweep as it is
     - Running start, 24.5 ns
     - Sweep as it is, 30 ns longer
   * - ``dsk`` at codes 0, 64, 128
     - 1067.6, 1551.6, 2054.2
     - 1062.4, 1549.8, 2056.5
     - 1057.7, 1548.0, 2055.3
   * - ``qd`` at codes 0, 64, 128
     - 754.8, 1228.0, 1738.9
     - 757.7, 1228.6, 1739.2
     - 757.1, 1228.5, 1739.3
   * - replica at codes 0, 64, 128
     - 758.9, 1232.8, 1743.2
     - 757.0, 1231.9, 1743.8
     - 758.1, 1231.8, 1743.5
   * - clock arrival
     - 489.6
     - 487.5
     - 488.2
   * - detector input after CKEB
     - 74.7
     - 75.4
     - 75.8
   * - trained ``dsk`` of lane 12
     - 76
     - 77
     - 76
   * - other lanes whose trained ``dsk`` moved by one
     - 
     - 6
     - 7

The running start moved ``dsk`` at code 0 by 5.3 ps, more than the 3.5 ps
noise of the line delays (note model-characterisation-cpu, section Noise of
the figures), and moved the trained ``dsk`` of lane 12, which bench ``lane``
takes, so the sweep keeps its start. It also saved less than its length
suggests. The transient took 7,178 Newton iterations against 9,101, but the
operating point with the pad held at its mean took 1,960 against 793, so the
whole run saved 8%. Every run in the table trained ``qd`` 67, ``eq`` 12 on
every lane and lock code 68, with 616 word clocks to error-free user words
after reset and 30 after wake.

Note that the sweep's own figure for ``dsk`` at code 0 is not settled. Run 30
ns longer, the sweep gives it 10 ps lower. Code 0 is taken on the last edges
before 19 ns, while the reference recovers from the marker, and the delay from
pad to CKE rises there by about 10 ps a cycle (1047, 1058 and 1068 ps in the
longer run). The trained ``dsk`` codes move by one on several lanes with any
change to what the sweep sees before those edges, a longer run included.

Started at its mean with neither the early fall nor the sweep's low from 1 to
2.5 ns, the pad was held high to 1.1 ns, ``vref`` rose 25 mV and ``dsk`` at
code 0 read 1081 ps. With that low kept instead of the early fall, ``vref``
rose 14 mV after the start and the clock arrival read 4.4 ps early.

The sweep therefore keeps its start and its 32.5 ns run.
