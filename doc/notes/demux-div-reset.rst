Divider reset slower with the clock low
=======================================

The first divider reset bench sampled `q` 0.3 ns after `rstb` fell and saw `q` still high, once with the clock stopped high and once with it running. The reset is asynchronous but not instantaneous: with the clock low, the slave's storage node is forced only through its minimum keeper pass gate, and with the clock high it follows the master's NAND through the slave gate, so `q` falls 0.3 to 0.5 ns after `rstb` at typical. The keeper was left at minimum size, because a stronger keeper would slow every toggle. The bench now holds each reset for 1 ns and samples `q` 0.9 ns into it, which is still far shorter than any reset from the logic.
