Pulse tail wrapped by the inverse FFT
=====================================

The first pulse response from the inverse FFT of the continuous line used 8192 samples of 1 ps. It started 2.3 mV above zero and differed from the ladder's transient by 1.25% of the main cursor. The skin-effect tail of this line decays slowly (the second post-cursor is still about 7% of the main cursor), so the part of the tail beyond 8.2 ns wrapped around into the start of the window. The default window is now 32768 samples of 1 ps (33 ns). The baseline error drops to 0.1 mV and the difference from the ladder to 0.64% of the main cursor.
