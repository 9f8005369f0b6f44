Forwarded clock duty error at the pad
=====================================

With the first pre-driver of ``tx_sst`` (final inverter 36u/14u, fanout near 9), the
forwarded clock at ``pad_clk`` was high 35 ps longer than low at the slow corner
(``clock_duty_error_ps`` of 17 in the ``tx_lane`` bench, schematic). The slow gate edges
let the pull-up and pull-down turn on at points that move apart with the corner, and the
data edges carried the same offset. The final inverter is now 50u/21u behind an 8u NAND,
and the ``tx_mux2`` output nmos is 2u, which keeps the error within 10 ps at all three
corners (-2.7, 6.2 and -9.3 ps at typical, slow and fast) for about 0.09 pJ/bit more.
