Clock receiver offset at 1 GHz and the duty-cycle loop
======================================================

This belongs to the withdrawn repair of the clock receiver's threshold
(note rxclk-clkrx-threshold); the cell is still the first cut.

With the threshold at the balance point and no correction, twelve mismatch
samples with the channel's swing gave a duty-cycle error with a standard
deviation of 68 ps (clkrx_mismatch bench, typical, schematic). The DC offset of
the same samples was 15 mV, which accounts for only 26 ps. The first stage had
a plain mirror load, so its gain at DC was about 2.5 times its gain at 1 GHz,
and an offset moved ``amp_n`` against the balance point 2.5 times as far as the
clock did. A diode beside each mirror device now flattens the gain to beyond
1 GHz, which brought the spread down to 41 ps.

The rest is taken out by a duty-cycle loop. ``ck`` and ``clock_n`` are averaged
by two rppd and cap_cmim filters of about 10 ns, and a weak-inversion pair on
the averages steers up to 60 uA between the two sides of the first stage. The
loop gain is about 11 with the channel's swing. Over 30 samples the standard
deviation is 5.3 ps and the mean less 3 sigma is -16.5 ps, against the row's
20 ps. With 0.6 V swing and 30 ps edges
the loop has little effect, so the output inverter is sized to centre the
duty cycle there.

The first version of the loop stopped the clock at start-up in two of twelve
samples. While the gate was closed, ``ck`` sat low and ``clock_n`` high, so the
loop drove the amplifier to its limit before the gate could open, and the
synchroniser never saw a clock edge. The averages are now shorted by a
transmission gate while the gate is closed, so the loop starts from neutral at
every wake.

The bias also came up too slowly. The first mirror had 4u/1u units and about
0.4 pF of gate, which 20 uA charged in 9 ns, so the gate opened while the tails
were still low and the first pulses after a wake were 400 ps. The units are now
2u/0.5u and the bias settles within about 3 ns.

The short still leaves the two averages about 20 mV apart while the gate is
closed, because ``ck`` and ``clock_n`` keep driving them through the filter
resistors. The first high pulses after a wake are therefore long and the low
pulses short, until the loop settles within a few nanoseconds. The shortest
pulse after a wake is 455 ps at typical and 484 ps at fast, but 378 ps at slow
(clkrx_wake bench), so the clkrx_min_pulse row is missed at slow. Gating the
loop's tail with the clock gate instead moved charge off the bias node and
gave 432 ps at typical. The averages must be held equal without the filter
resistors fighting the short, for example by taking the second average from a
complement of ``ck`` that the gate also holds low.
