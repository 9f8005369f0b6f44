Droop and DAC unit benches left as they are
===========================================

Bench ``droop`` took 25.4 CPU s at slow (``signoff sim signoff/ottra.toml
droop --corner slow -j 1``, schematic). Its 156 ns transient took 19,658 time
points and 63,056 Newton iterations, and evaluating the devices took 27 of
its 30 s in a direct ngspice run. The four pattern windows fill the run except
for 3 ns at the start and 2 ns between windows, about 6% of it, and the start
carries the ringing that the step pattern's window opens on. KLU in place of
the default solver gave the same 42.87 mV and 62,847 iterations, so it saves
nothing on this 258-equation circuit. Longer steps moved the patterns' droop
by up to 0.9 mV (note tx-bench-cpu).

Bench ``eq_units`` is one operating point. Of its 2.0 s in ngspice, 1.36 s
went into expanding and 0.83 s into parsing the two extracted equalisers, and
the operating point took 0.37 s (61 iterations, gmin stepping already). One
equaliser that is set to code 0 and then to code 15 would save about 1 s a
sample, but each equaliser instance draws its own mismatch, so the high-pass
units of every sample would come from other devices and the row's figure
would change.
