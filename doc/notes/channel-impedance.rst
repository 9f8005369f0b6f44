Line impedance at 1 GHz
=======================

The line is 50 ohm only in its lossless part (the square root of L over C). To lose 6 dB in 25 mm with skin loss, the series resistance at 1 GHz is about 4.2 kohm/m, about twice the line's reactance per metre there, and the skin effect adds an equal internal reactance. The characteristic impedance at 1 GHz is therefore about 93 - 28j ohm, and it falls towards 50 ohm only well above 10 GHz. About 0.9 dB of the 6 dB at 1 GHz is mismatch against the 50 ohm ports, and 5.1 dB is attenuation. Nothing was changed, because the loss and the length are both fixed, but you should expect reflections of the transmitter's and the termination's mismatch to be larger than for a low-loss 50 ohm line.
