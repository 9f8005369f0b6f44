Odd streams taken on the wrong clock
====================================

The receive FIFO took all sixteen outputs of ``rx_lane`` on the rising edge of
``rx_clk``. Bench ``demux_phase`` shows that the even data bits change 169 to
367 ps after that edge, so it left them too little hold at every corner, and
that the other twelve bits, which come from the CKDB chain, change 110 ps
before the falling edge of ``rx_clk`` at slow when ``rxclkx`` lags by 1.5 ns.
The logic bench passed anyway, because its lane model changed every output
70 ps after its clock and Verilator flops need no setup or hold.

The FIFO now takes the even bits on the falling edge of ``rx_clk`` and the
twelve CKDB bits on the falling edge of ``rx_clkx``, into a four-entry FIFO of
their own whose Gray write pointer reaches ``rx_clk`` through a two-flop
synchroniser. The entry that the synchronised pointer names was written 4.5 to
7.5 ns earlier at any of the four phases, so no timed path crosses between the
two chains. This costs about 340 cells a lane.

The lane model now changes each output within the window that
``demux_phase`` measured at the corner and drives it inverted from 300 ps
before that window to 300 ps after it. With the old capture, case
``training`` fails on the typical, slow and fast tables.
