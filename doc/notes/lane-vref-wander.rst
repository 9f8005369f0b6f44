Reference moved with the data pattern
=====================================

In the lane bench with the transistor reference filter and a stand-in
equaliser, ``vref`` wandered by 15 to 20 mV between 10 ns windows, following
the mean of the data line rather than the forwarded clock. The equaliser's
high-pass resistor returned its signal current into ``vref``, whose filter
has several kilohms of output resistance. The equaliser now returns the
high-pass network to a local bias node fed from ``vref`` through 100 kohm and
held by capacitors split between ``vddt`` and ``vss``.
