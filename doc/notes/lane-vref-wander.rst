Reference moved with the data pattern
=====================================

In the lane bench with the transistor reference filter and a stand-in
equaliser, ``vref`` wandered by 15 to 20 mV between 10 ns windows, following
the mean of the data line rather than the forwarded clock. The equaliser's
high-pass resistor returned its signal current into ``vref``, whose filter
has several kilohms of output resistance. The equaliser now returns the
high-pass network to a local bias node fed from ``vref`` through 100 kohm and
held by capacitors split between ``vddt`` and ``vss``.

With the transistor equaliser, the lane then showed ``vref`` 20.7 mV above the
clock's mean at the first compared bit (bench ``lane``, typical, 174 bits),
with 2 errors. The bias node started at the operating point's level and charged
through 100 kohm into about 1 pF, a time constant of 100 ns, and its charging
current pulled ``vref`` through the filter's output resistance. The bias
resistor is now 10 kohm, so the node settles in about 10 ns; the capacitors
still keep the high-pass current out of ``vref``.
