Odd streams too close to the falling edge of rxclk
==================================================

The two divider chains of ``rx_lane`` start in any of four relative phases, so the
CKDB chain's 250 MHz clock rises 0.5, 1.5, 2.5 or 3.5 ns after ``rxclk``. The
demultiplexer phase bench forces each phase in turn. Its outputs change about
245 ps after their own 250 MHz clock rises at typical, so the even data bits
change 245 ps after ``rxclk`` rises and the other twelve bits 0.76, 1.76, 2.76 or
3.76 ns after it. If the logic takes all sixteen bits on ``rxclk``, the rising
edge leaves the even bits 245 ps of hold, and the falling edge leaves the odd
bits 230 ps of setup in the 1.5 ns phase at typical, 110 ps at slow and 305 ps at
fast (bench ``demux_phase``, figure ``demux_phase_rxclk_setup_ps``).

The CKDB chain's clock is now a port of ``rx_lane``, ``rxclkx``. The logic takes
``rxd0``, ``rxd2``, ``rxd4`` and ``rxd6`` on the falling edge of ``rxclk`` and the
other bits on the falling edge of ``rxclkx``, which leaves at least 1.62 ns of
setup and 2.16 ns of hold in every phase at the three corners. The logic then
carries the twelve bits into the ``rxclk`` domain.
