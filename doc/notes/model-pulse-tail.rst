Single-bit responses outlast their slot
=======================================

The model runs every eq code in one transient, each code in its own slot, and
subtracts a quiet copy of the front end so that the code's switching step and
the reference's settling drop out. The responses still held 2 to 3 mV at 16 UI,
so each response leaked into the next slot and
the early samples of code 1 to 15 read up to 2 mV before their bit had arrived.

Slots long enough for the whole tail would double the run's CPU time. Each
slot now holds 8 UI of the response, an exponential is fitted to its last 3 UI,
the fitted tails of all earlier bits are subtracted from each slot, and the
span past 8 UI is the fitted tail. At typical the samples before each bit
arrives then read within 1.5 mV of zero, against a largest sample of about
600 mV.
