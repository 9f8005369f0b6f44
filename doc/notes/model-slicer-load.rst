The pulse was taken without the slicers' load
=============================================

The model's eye at the combiner was 48, 43 and 43% taller than the transistor
lane's at typical, slow and fast. A least-squares fit of a linear single-bit
response to the lane's own combiner output (bench ``lane``, typical, 137 bits)
left only 4.9 mV rms, so the lane behaves linearly at its swing. The fitted
response had the same area as the model's but a lower peak (368 against 399 mV
at code 9) and a slow tail (245 mV against 315 mV one UI after the peak, and
28 mV against -3 mV two UI later). The residual of the model's waveform against
the transistors' was 29.8 mV rms, and 27.9 mV of it followed the victim's own
bits. The aggressors' bits and a 1 ns periodic part (the slicers' kick) explained
little of it.

The cause was the load on the combiner. The pulse deck stood the four slicers in
with 20 fF a side, while each StrongARM input pair and its neutralising device
present some 20 fF, so the lane's combiner carries about 80 fF a side behind its
load resistors.

The pulse deck now hangs the slicers of ``rx_lane`` on each copy's combiner.
At any moment two of the four evaluate and two are reset, so one instance with
``m=2`` is held evaluating and one is held reset. Clocking them at 1 GHz gave the
same response apart from the kick, which the quiet copy does not cancel, and cost
185 CPU s against 86 s. With the load the code-9 response at typical follows the
lane's fitted response to within a few mV from its peak on.

In bench ``lane`` the model's waveform then differs from the transistors' by
7.4 mV rms at typical (29.8 mV before), and the two eyes, measured alike (note
model-eye-definition), differ by 17.3, 12.9 and 18.5% at typical, slow and fast.
The rest is mostly the slicers' kick, the aggressors and the wander of ``vref``,
which the model's noise-free eye leaves out.
