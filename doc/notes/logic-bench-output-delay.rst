Lane model outputs delayed the lane's own clock
===============================================

The first lane model drove each output with a delayed non-blocking assignment
(``rxclk_q[p] <= #(80 ps) 1``) from the lane's single process. Verilator 5.046
suspends the process that makes such an assignment for the length of the delay,
so every CKD cycle took 1.55 ns instead of 1 ns, the lane clock ran at 6.2 ns,
and whole words were lost at random. A known-answer run with PRBS7 on every
lane showed about 19% bit errors on every stream.

The process now waits for each output time itself. It wakes at the CKD edge,
at the divider and demultiplexer delays after it, at the CKDB edge and at the
delays after that, and skips every wake that has nothing to drive. With that,
every stream of the known-answer run is error-free at all sixteen divider
starts, and the model costs about 12 us of simulated time a CPU second with
the logic of both dies.
