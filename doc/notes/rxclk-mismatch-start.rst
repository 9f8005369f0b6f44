Clock receiver mismatch bench started inside its settling
=========================================================

Bench ``clkrx_mismatch`` ran 24 ns on steps of up to 8 ps and timed cycles 1
and 4 after 18 ns. The first 18 ns only let the pad filters of ``rx_vref``
settle. ``vref`` started at the mid level, but ``vref_eq`` started at the pad's
DC level, 150 mV lower, and drew the pad down while it charged. Both chains
settle with a time constant of about 8 ns, so the duty of the nominal sample
still moves by 0.2 ps a cycle at 18 ns. It reads 14.45 ps from cycle 50 on,
1.1 ps below the figure. The row's figure is taken at that point of the
settling, and the bench keeps it there.

The deck now starts the seven filter nodes at the state that the 24 ns run
has at 14 ns, runs 9 ns and times the same cycles 4 ns in. A start from the
nominal state alone moved single samples by up to 0.94 ps, because the
source and termination resistors set each sample's pad level within about
1 mV and the filters follow it. The deck therefore reads the pad's offset
from the divider's mid level in a DC operating point first, and moves each
node by the share of that offset that it has taken up at 14 ns (0.47 to
0.86, fitted on samples 3, 15 and 16). Starting later than 14 ns moved the
nominal duty by 0.06 ps at 16 ns, while the gate opens after the first two
cycles. Steps of 10 and 12 ps moved it by 0.05 and -0.14 ps, so 8 ps stays.

The figures come from ``signoff sim signoff/ottra.toml clkrx_mismatch
--corner typical -j 1`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - 24 ns from the mid level
     - 9 ns from the 14 ns state
   * - ``clkrx_mismatch_duty_ps``, nominal sample
     - 15.560
     - 15.559
   * - Duty, 3 sigma about the mean of 30 samples
     - 139.730 ps
     - 139.732 ps
   * - Largest move of a sample
     -
     - 0.075 ps (sample 15)
   * - CPU of the 30 samples, user and system
     - 173.4 s
     - 77.0 s

With steps of 7 and 9 ps in place of 8 ps, the old deck moved samples 3, 15
and 16 by 0.03 to 0.14 ps, so the new start stays within the step's own
noise. The start holds at typical alone, where the row's samples are run. At
another corner the filters start a few millivolts away from their state at
14 ns and the figure is not comparable.
