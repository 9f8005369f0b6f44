The pulse deck drove the driver with a sharp edge
=================================================

In the lane, the data pad crossed its middle 12 to 19 ps after the clock pad
(bench ``lane``, typical), while the model placed the two together. The clock's
arrival is measured from the output of a ``tx_mux2``, but the pulse deck drove
the data driver straight from a 100 ohm source with 30 ps edges, and the
driver's delay grows with the time its input takes to cross.

Each copy in the pulse deck now takes its bit through a ``tx_mux2`` held on one
input, as the last serialiser stage gives it, and the source leads the launch
by 150 ps to cover the multiplexer's delay (130 ps at typical). The eye's
centre in the model moved 8 to 15 ps later.
