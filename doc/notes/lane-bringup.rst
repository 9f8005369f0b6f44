Lane bring-up on behavioural stand-ins
======================================

The lane bench was first closed on behavioural stand-ins for every leaf cell
(B-sources, resistors and capacitors with the cells' ports), kept outside the
project in the build folder and included ahead of the schematic netlists. With
all stand-ins the typical lane gave 0 errors in 176 bits once three faults of
the bench were mended:

- The bits of the two data streams were framed in one order only. The two
  divider chains start in any of four relative phases, so the framing now
  tries both orders and up to three bits of slip in either stream, as the
  receive gearbox would.
- The stand-in latches had no DC path, so the operating point failed as soon
  as a transistor cell replaced a neighbour. A large resistor to ground mended
  the stand-ins.
- The demultiplexer's output order was taken as q0 first. The cells put q1 of
  ``rx_dmx2`` (the falling edge) ahead of q0 in time, and ``rx_dmx4`` maps its
  outputs so that q0 to q3 are in time order.

The cells were then swapped for their transistors one at a time, with
``dsk`` re-centred from the lane's ``ckd_from_eye_centre_ui`` figure after each
swap: ``rx_term``, ``rx_vref``, ``decap``, ``tx_sst``, ``tx_mux2``,
``rx_div2``, ``rx_dmx2`` and the ``rx_dmx4`` level each kept the errors at
zero (bench ``lane``, typical, 176 bits a run). Swapping ``rx_ckbuf`` alone
stopped the transient with a time step too small, because the stand-in delay
line behind it was stiff, and ``rx_slicer`` and ``rx_clkrx`` alone gave 16
and 7 errors, because the stand-in equaliser biased its high-pass node from
``vref`` and so moved ``vref`` by up to 20 mV with the data. These three and
the remaining cells were then taken together, and the lane was closed on
transistors only (README).
