Wake preamble too short
=======================

A preamble of eight framing words before the marker brought the wake to about 20 word clocks, but the marker then reached some lanes before their word alignment was found again. The lanes that missed it were dropped at the alignment time-out and user words were marked valid with them still in the map, so 327 wrong words passed. The preamble is now 12 words, and a wake whose alignment times out retrains with its codes kept. A wake took 25 to 27 word clocks on the bench at this point.
