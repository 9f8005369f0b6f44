Model test read empty streams
=============================

After the model test's streams were split by clock, the even stream and the
three CKDB streams read as empty, so their error counts were 0 and the test
passed without comparing a bit. In Verilator 5.046 a queue that is an element
of an unpacked array came back empty after it was passed to a function by
``ref``. The test now passes each stream by value.
