Clock buffer pass gate too weak
===============================

The first `rx_ckbuf` had a 1 um pass gate and a 1u/2u first inverter in the in-phase path. On the clock buffer bench at typical, `ck` fell 40 ps after `ckb` rose and rose 13 ps after `ckb` fell, against a 5 ps limit. The pass gate and the first inverter were too weak to drive the 9 um output stage, and the falling edge of `ck` was slower still because the first inverter's 2 um pmos had to charge that node through the pass gate. The pass gate was widened to 2.5 um and the first inverter made 1.3u/3.6u, with a strong pmos, which brings the skew to 0.2 ps at typical and 2.3 ps at slow.
