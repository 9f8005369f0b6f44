Clock receiver pulses after a wake
==================================

This belongs to the withdrawn repair of the clock receiver's threshold
(note rxclk-clkrx-threshold); the cell is still the first cut.

The shortest pulse after a wake is 378 ps at slow (clkrx_wake bench), against
450 ps. The receiver is not yet repaired for it.

The cause is larger than the 20 mV that the short leaves between the two
averages. The difference of the averages obeys the same first-order equation
whatever their common level, and it starts at an edge of the clock instead of
at the middle of its ripple. With a period T, the loop can only bring it back
by distorting the pulses, and the total distortion is about T/8 (125 ps)
whatever the filter's time constant. The loop settles in about a nanosecond,
so most of it lands on the first two or three pulses.

Note that holding the averages equal at the wake is therefore not enough on
its own. The variants below were tried at slow on the clkrx_wake deck cut to
its second receiver and 16 ns, and then set aside. The pulses are in ps from
the first rising edge of ``ck`` after the wake.

================================================  ===============================================
Variant                                           Pulses after the wake (high, low, high, low)
================================================  ===============================================
As built, averages 20 mV apart (``dcc_n`` high)   478, 394, 595, 421
Filters opened by switches while the gate is      240 ps and one lost cycle (clkrx_wake, slow),
closed, averages shorted                          as leakage leaves both averages near 1.02 V
Filters driven high and low while closed,         359, 581, 404, 576
averages 10 mV apart (``dcc_p`` high)
Filter resistors three times as long (270 um)     447, 445, 556, 445
Filters opened by switches, no short, averages    527, 462, 538, 460 at the first wake, but
discharged at power-up                            367, 593 at a wake 25 ns later
================================================  ===============================================

If you interpolate between the first and third rows, the best fixed difference at
the wake is about 12 mV with ``dcc_n`` high, and it still gives only about
445 ps. A complement of ``ck`` that is held low while the gate is closed
(NOR of ``ck`` and ``F2_slave``) makes the averages equal exactly, but it
leaves both at ``vss``. The loop pair is then off at the wake, and the DC
solution of the bench can come up with the gate open and the loop saturated.

A repair will probably need the loop's authority to come up over several
cycles after the gate opens (for example a loop tail that ramps with the
gate), so that the T/8 is spread thinly. Holding the averages alone does not
do it, as the last row shows. Every such change must be checked against
clkrx_mismatch, which needs the loop gain of about 11.

Note also that the clock gate's flops can come up open in the DC solution
while ``en`` is low. The two averages then start at opposite rails, the loop
holds ``ck`` high, and the clock stays stopped until the averages have moved
by about a time constant. This happened with the filter resistors twice as
long (180 um) on the one-receiver deck at slow, where ``ck`` stayed high for
the whole 16 ns. The 60 uA bound on the correction does not prevent it.
Note that the as-built receiver has the same hazard, although its DC solution
in clkrx_wake happens to come up with the gate closed.
