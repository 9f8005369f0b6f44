Reference follows the termination rail under aggressors
=======================================================

Bench ``vref_data`` runs the lane's front end behind the channel, with PRBS7
on the data line, the forwarded clock, the four neighbours and the twelve other
lanes of the bank switching into ``vddt`` through the package. At typical
``vref`` moves 8.16 mV peak to peak over 200 bits, over the 5 mV row, while
``vddt`` moves 15.9 mV. The filter capacitors are split between ``vddt`` and
``vss`` so that ``vref`` moves half of ``vddt``, as the pads do, and what is
left after taking half of ``vddt`` away is 1.63 mV (1.63 mV at slow too). The data pattern no longer
reaches ``vref``, but the row as written also counts the rail noise that the
reference is meant to follow.

Holding ``vref`` still against ``vddt`` would let the rail noise reach the
clock receiver and the equaliser as a difference between pad and reference,
which the supply rejection row forbids. The row on ``vref`` alone therefore
stays open, and a second row holds ``vref`` less half of ``vddt`` to 5 mV.

The lane bench at typical shows the same split over its 136 compared bits:
``vref`` moves 11.3 mV, ``vddt`` 18.7 mV, and ``vref`` less half of ``vddt``
4.8 mV, or 4.2 mV once the 1 GHz ripple is averaged over each cycle.

The rail itself was then quietened at its cause, with decoupling of its own
(note vref-rail-decoupling), and both rows hold in bench ``vref_data``.
