Lines that settled during the compared bits
===========================================

With the receiver's rail decoupled, ``vref`` still moved 5.2 to 6.1 mV peak to
peak over the lane's compared bits, and the clock pad's mean fell by about
2 mV over the same bits. The channel's slowest skin rung (3.4 nH across
0.24 ohm in every section, 14 ns) started with no current when the rails
ramped up. After 60 bits of start-up it still carried only part of the DC
current that the terminations draw, so the lines' drop kept growing and the
pads' mean kept falling, and ``vref`` followed as it must.

Every skin rung of the channel model now takes its line's DC current as its
initial current (``i_a``, ``i_v`` and ``i_b`` of ``channel3``), which a
transient with ``uic`` honours. The lane sets it from the clock pad's mean in
its start-up run, as the current that a 50 ohm termination to ``vddt`` draws
at that mean. Other benches leave it at zero.

Bench ``lane`` at typical then gave ``vref`` 3.42 mV peak to peak and
0.67 mV off the clock's mean at the first compared bit, with 0 errors in 134
bits.
