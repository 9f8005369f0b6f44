The model's eye and the lane's eye were measured differently
============================================================

The lane takes the transistors' eye at the centre of the span that is open at
the zero threshold (``measure.eye``, note lane-eye-centre), while the model took
its own eye at the phase of the largest opening, over all the bits sent. The
lane's eye at typical is asymmetric: its opening is 275 mV at its best phase
and 233 mV at the centre of its span, 0.14 UI earlier. Comparing the model's
best against the transistors' centre counted 42 mV of the gap twice.

The model's eye is now measured by ``measure.eye`` itself, on the noise-free
waveform that the model's pulse makes from the bits sent, over the same bits as
the transistor eye (``bank.combiner_eye``). The old best-phase figure is still
printed by bench ``model`` as ``eye_height_best_mv``.
