Transmit lane bench on 7 ps steps
=================================

Bench ``tx_lane`` ran its 22 ns on steps of up to 5 ps, which set 4,682 of its
time points at every corner (note tx-bench-cpu). It now takes steps of up to
7 ps, which gives 3,408 points and 24% fewer Newton iterations (13,826 to
10,512 at typical). Run alternately with ngspice on the same deck at slow, the
two took 24.7 and 19.7 CPU s with 5 ps and 19.4 and 17.7 s with 7 ps, so the
machine's load moved the time more than the step did in single runs.

Row ``tx_pattern_errors`` reads 0 of 32 bits before and after at every corner.
The printed figures that no row reads move by 0.06 ps or less, which is what
the change from 2 to 5 ps moved them. Against 2 ps they are now within 0.12 ps.
A step of 8 ps moved the skew by 0.11 ps at slow and was not kept.

Figures come from ``signoff sim signoff/ottra.toml tx_lane --corner CORNER -j 1``
on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 5 ps steps
     - 7 ps steps
   * - Forwarded clock duty error (ps)
     - typical, slow, fast
     - -2.717, 6.229, -9.287
     - -2.704, 6.282, -9.225
   * - Clock to data skew at the pads (ps)
     - typical, slow, fast
     - -2.494, 6.259, -9.034
     - -2.432, 6.313, -8.978
   * - Lane latency (ps)
     - typical, slow, fast
     - 3816.11, 3939.57, 3732.40
     - 3816.16, 3939.58, 3732.52
   * - Energy per bit (pJ)
     - typical, slow, fast
     - 1.1660, 0.9695, 1.4391
     - 1.1666, 0.9697, 1.4394

Short runs
----------

A read of ``v(pad_data)`` past the last time point gives no error in ngspice,
so a run that ended inside the last word would still have compared all 32
bits. The deck cut to 19 ns, which ends before the last four bits are read,
reported 0 errors in 32 bits at typical and exited without a failure. A run
that ended before the first clock edge would have searched for it past the
end. The deck now bounds both searches for the clock edge by the number
of points, and stops with an error when the last bit's read lies past the
end. Runs ended at 4.5 and 19 ns now fail, and the full run gives the same
clock edge (4.820 ns at typical) and 0 errors.
