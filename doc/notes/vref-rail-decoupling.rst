Termination rail ripple moved the reference
===========================================

``vref`` follows half of ``vddt``, as the pads' termination midpoint does, so
every millivolt on the rail reached the clock receiver's reference at half its
size. With the bank's decoupling of 17 units of 200 pF behind 2 ohm, ``vddt``
moved 15.9 mV peak to peak in bench ``vref_data`` and 18.7 mV in the lane, and
``vref`` moved 8.0 mV and 11.3 mV at typical against the 5 mV rows.

Cause
-----

Each termination draws 12 mA from ``vddt`` while its pad receives a 0 and
almost nothing for a 1, because the driver on the other die pulls the pad
through its own 50 ohm. The bench's 18 terminations draw 109 mA on average and
132 mA peak to peak. Split by band, the rms of their current, taken from the
bench's bit patterns with the pads at their ideal levels, is:

+---------------------+-------------+
| Band                | Current rms |
+=====================+=============+
| below 50 MHz        | 5.3 mA      |
+---------------------+-------------+
| 50 to 200 MHz       | 12.5 mA     |
+---------------------+-------------+
| 200 to 600 MHz      | 12.7 mA     |
+---------------------+-------------+
| 600 MHz to 1.2 GHz  | 15.0 mA     |
+---------------------+-------------+
| above 1.2 GHz       | 9.0 mA      |
+---------------------+-------------+

The package's 10 mohm matters only in the lowest band. Its 50 pH and the
bank's 3.4 nF resonate near 390 MHz, and above that the decoupling units' own
series resistance (0.118 ohm for the bank) sets the rail's impedance, which is
where most of the current lies. Deck ``vddt_rail``, run with the old units,
gives a peak of 162 mohm at 450 MHz and 131 mohm at 1 GHz.

Fix
---

The receiver's rail now has a leaf of its own, ``rx_decap``, with 1.2 nF of
thin-oxide MOS behind 0.5 ohm of rppd, one unit for each of the 17 lanes. It
replaces the transmitter's ``decap`` on ``vddt`` in bench ``vref_data`` and in the
lane, where the victim's own unit sits behind its ``vddt`` ammeter so that its
leakage counts in the energy. The rail's peak is now 73 mohm at 163 MHz, and
31 mohm at 1 GHz. The resistance is below the 0.84 ohm that would make the
rail flat, because the pattern puts most of its current above the resonance.
The sweep that chose it, at typical in bench ``vref_data``:

+--------------------+------------------+-----------------+
| Unit               | ``vddt`` p-p     | ``vref`` p-p    |
+====================+==================+=================+
| 200 pF, 2 ohm      | 15.9 mV          | 8.0 mV          |
+--------------------+------------------+-----------------+
| 1.2 nF, 0.67 ohm   | 6.5 mV           | 3.9 mV          |
+--------------------+------------------+-----------------+
| 1.2 nF, 0.5 ohm    | 5.7 mV           | 3.7 mV          |
+--------------------+------------------+-----------------+
| 1.6 nF, 0.5 ohm    | 5.2 mV           | 3.5 mV          |
+--------------------+------------------+-----------------+

Less half of ``vddt``, ``vref`` moves 1.7 mV in every case, so more capacitance
than 1.2 nF buys little. Each unit is 96,000 um2 of gate, 80,000 um2 more than
the unit it replaces, or 1.4 mm2 more for the bank. Its gate leakage is 43 uA
at typical, 14 uA at slow and 142 uA at fast, which adds 0.03 and 0.09 pJ/bit
at typical and fast. The lane's energy went from 10.18 to 10.21 pJ/bit at
typical and from 11.68 to 11.77 pJ/bit at fast.
cap_cmim would need about eight times the area for the same capacitance and can
only be added over the MOS units.

Two other answers were weighed and not taken. A split termination, 100 ohm to
``vddt`` and 100 ohm to ``vss``, halves the data-dependent current at the same
swing, but it moves the pads' common mode from 0.9 V to 0.6 V, under every
input stage of the front end. A reference held still against ``vddt`` would
turn the rail's ripple into a difference between pad and reference, which the
equaliser's supply rejection row forbids.

Results
-------

+------------------------------+-------------+-------------+-------------+
| Figure                       | typical     | slow        | fast        |
+==============================+=============+=============+=============+
| ``vddt`` p-p, ``vref_data``  | 5.69 mV     | 5.66 mV     | 5.76 mV     |
+------------------------------+-------------+-------------+-------------+
| ``vref`` p-p, ``vref_data``  | 3.70 mV     | 3.70 mV     | 3.76 mV     |
+------------------------------+-------------+-------------+-------------+
| ``vref`` less half ``vddt``  | 1.74 mV     | 1.75 mV     | 1.85 mV     |
+------------------------------+-------------+-------------+-------------+
| ``vddt`` peak impedance      | 72.7 mohm   | 73.4 mohm   | 72.3 mohm   |
+------------------------------+-------------+-------------+-------------+
| ``vref`` p-p, lane           | 5.48 mV     | 5.16 mV     | 6.14 mV     |
+------------------------------+-------------+-------------+-------------+
| ``vref`` error, lane         | 3.0 mV      | 2.2 mV      | 3.7 mV      |
+------------------------------+-------------+-------------+-------------+

In the lane, ``vddt`` now moves 5.5 to 5.7 mV at every corner, against
18.7 mV before. What keeps ``vref`` over 5 mV there is no longer the rail.
The clock pad's own mean still falls during the compared bits, from 929.8 mV
at 28 ns to 927.7 mV from 52 ns on at typical (8 ns means), and ``vref`` follows
it as it must. The channel's slowest section (3.4 nH across 0.24 ohm, 14 ns)
is still settling from the transmitter's start. A deck of the clock line alone
behind the same rail shows the same fall of 1.9 mV after 28 ns, with the old
decoupling and with the new. The lane's start-up, not the rail, has to cover
that settling.

Note that the larger bank rings harder when the lane ramps its rails. The
2 ns ramp takes ``vddt`` to 1.44 V at 4 ns, against 1.32 V with the old bank,
and it is settled within 0.4 mV after 20 ns. A slower ramp lengthened the
clock pad's settling, so the ramp was kept.
