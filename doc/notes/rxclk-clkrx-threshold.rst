Clock receiver threshold below vref
===================================

The repair below was built, measured and then withdrawn, so ``rx_clkrx`` is
still the first-cut cell. With it, the shortest pulse after a wake fell to
378 ps at slow against the 450 ps row, the clock stopped at ss and -20 C,
the receiver's delay grew by 200 ps and its current by 170 uA, and training
on the fast corner's model left every lane's ``dsk`` at the end of the line.
The same training passed with the first-cut cell. The design and its
figures are kept here as the first attempt at the threshold fault.

The clock receiver switched 10 to 13 mV below ``vref`` at every corner, which
gave 25.6 ps of duty-cycle error at slow with the channel's 0.29 V swing
(clkrx_swing bench, schematic). The cause was not slew limiting. The mirror
output of the input pair balances at the diode voltage of the mirror, about
0.6 V, while the inverter behind it trips near half the supply, so the pad had
to pass ``vref`` by the difference divided by the pair's gain before the
inverter switched. The tail was a device in triode at full gate drive, and its
current spread from 72 to 167 uA over corners, which moved the diode voltage
and with it the error.

The amplifier output ``amp_n`` is now compared with the diode node itself by a
second NMOS pair with its own mirror, so the threshold follows the first
stage's own balance point over corners. With a plain mirror load on the first
stage, a DC sweep of the pad put the switching point within 1 mV of ``vref`` at
typical and within 3.5 mV at every locked and crossed corner. The first stage
now also has diode loads, which lower its gain to about 3 (see
rxclk-clkrx-duty-loop), so the second stage's own balance point counts again,
and without the duty-cycle loop the switching point lies 0.2 to 11 mV below
``vref`` over corners. The loop takes out that remainder. Both tails and the
loop are mirrored from the 20 uA on ``iref``, so the first tail carries 80 to
98 uA over every locked and crossed corner.

Note that the balance point of the first stage sits only 0.56 V above ``vss``
at ss and -20 C, so the second pair's tail is then in triode and carries about
a quarter of its typical current. The receiver stops there, which the
slow_cold crossing shows.

Replacing the four PMOS loads of the first stage by two rppd resistors of
about 4 kohm (1u/14u) moves the balance point up to 0.88 V at slow_cold, and
the clock runs there (540 ps delay, 354 uA). The duty-cycle error with 0.6 V
swing then spreads from -4.1 ps at fast to 5.8 ps at typical and 26.8 ps at
slow, because the second stage is now driven harder and its mirror pulls
``amp2`` up more slowly than ``M9`` pulls it down. With the loop pair off the
balance point rises to about 0.97 V, and the 2u mirror of the second stage
then pushes ``M8`` into triode, so ``amp2`` reaches only 0.70 V. A resistor
load therefore needs a wider second-stage mirror and a new output inverter
before it can be used.
