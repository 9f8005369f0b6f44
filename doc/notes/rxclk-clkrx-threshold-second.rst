Clock receiver threshold, second attempt
========================================

This is the second recorded attempt at the clock receiver's threshold (the
first is in rxclk-clkrx-threshold). None of the designs below was kept, so
``rx_clkrx`` still has the first-cut amplifier, now with the filter of
rxclk-vref-local-filter on its reference input and ``M7p`` at 1.8u. Rows
clkrx_swing_duty at typical and slow and clkrx_mismatch_duty stay open.

In the tables, "full" is the 0.6 V swing with 30 ps edges and "channel" the
0.29 V swing with 250 ps edges. The filter moved the duty-cycle error with the
full swing at fast from -9.8 to -10.2 ps, just outside row clkrx_duty.
``M7p`` was therefore widened from 1.75u to 1.8u, which centres that row over
the corners and costs the channel's swing a few picoseconds (clkrx and
clkrx_swing benches, schematic).

==================  ============  ============  ============
Duty-cycle error    typical       slow          fast
==================  ============  ============  ============
Full, first cut     -4.1 ps       1.8 ps        -9.8 ps
Full, now           -1.5 ps       6.2 ps        -8.3 ps
Channel, first cut  11.5 ps       30.5 ps       2.5 ps
Channel, now        14.7 ps       37.7 ps       4.2 ps
==================  ============  ============  ============

Over 30 mismatch samples at typical (clkrx_mismatch bench), the duty-cycle
error with the channel's swing has a mean of 21.5 ps and a standard deviation
of 39.5 ps, which gives 140 ps at three sigma against the row's 20 ps. By the
kit's mismatch coefficients the 2u/0.13u input pair alone has 10.8 mV of
offset at one sigma, about 29 ps at 2.7 ps a millivolt.

The figures of the designs below come from copies of the clkrx and
clkrx_swing decks in which ``rx_bias``, fed from a PMOS mirror, drives the
receiver's tail through its ``iref_clk`` output. They are at typical on the
schematic unless a corner is given.

First-cut amplifier on a mirrored tail
--------------------------------------

The tail was five 1u/1u units mirrored from the 20 uA of ``iref_clk``
(100 uA), with a pass gate that holds the mirror's gate while the clock gate
closes after ``en`` falls. The duty-cycle error with the full swing moved a
long way.

==========  ============  ============  ============
Swing       typical       slow          fast
==========  ============  ============  ============
Full        -30.4 ps      5.1 ps        -55.3 ps
Channel     -11.1 ps      38.6 ps       -46.7 ps
==========  ============  ============  ============

At fast, 160 uA of tail gave -25.5 ps and 60 uA gave -96 ps. The edges of
``amp_n`` are set by the tail current, because it falls through ``M1`` and
rises through the mirror, whose diode node lags. The first cut's tail in
triode carries 167 uA at fast, which happens to offset the slow rise of
``amp_n`` there. A tail from ``iref`` therefore breaks row clkrx_duty at
typical and fast unless the output stage is redesigned with it, so
``iref_clk`` is still left open in ``rx_lane``.

Current-mirror amplifier with a replica output stage
----------------------------------------------------

An NMOS pair (4u/1u, two fingers a side) on 80 uA from ``iref_clk`` had PMOS
diode loads, and their mirrors pushed and pulled an output node through an
NMOS mirror. A plain inverter after that node still put the threshold
11.8 mV above ``vref``, because the output node's own gain is only about 15.
A third stage built as a quarter-scale copy of the pull path (its NMOS a copy
of the mirror diode, its PMOS a copy of the load mirror) trips exactly at the
mirror diode's voltage, and a DC sweep put the threshold within 0.7 to 1.1 mV
of ``vref``. The stage was too slow, though. The delay was 640 to 700 ps, the
duty-cycle error -23 ps with the full swing and 93 ps with the channel's, and
the receiver drew 313 uA. Once the output node slews, the pull path through
the NMOS mirror lags the push path.

Replica-biased resistive stage
------------------------------

The pair's rppd loads (7.4 kohm) returned to a node held at the trip point of
a shorted replica inverter, PMOS sources fed each side half the tail, and a
follower inverter matched to the replica took one output. The threshold is
then the replica's trip point by construction, but the PMOS sources supplied
1.5% more than half the tail, and the loads turned that into 5 mV at the
follower. The threshold was 7 to 12 mV above ``vref``, the delay 510 to
560 ps and the duty-cycle error -66 ps with either swing. With the 4u/1u pair
that matching needs, the kick of ``M2`` on ``vref_in`` reached 152 mV peak to
peak behind 12 kohm and 48 fF, because the pair's gate capacitance was larger
than the filter's.

What a third attempt needs
--------------------------

Every design above lost on speed, because matching to 20 ps at three sigma
needs input devices of 3 to 4 square microns (the kit's 3.9 mV um for an NMOS)
and followers of 0.5 um length, all on high-impedance nodes. A stage whose output common mode is the next
inverter's trip point must also keep its pull-up and pull-down paths equally
fast, or the slewing brings back the error that the threshold removed. You
should weigh a duty-cycle loop behind the first cut against a faster
replica stage, and size the reference filter with the new input device's
gate capacitance, because a larger ``M2`` needs more capacitance on
``vref_in`` and the same trim of ``rx_vref`` as in rxclk-vref-local-filter.
