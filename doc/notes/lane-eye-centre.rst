Eye centre taken at the edge of its plateau
===========================================

The lane's first eye measure took the eye's centre at the phase of the widest
opening. At typical the opening is flat over about half a UI, so that phase lay
at the plateau's late edge, and ``dsk`` centred on it put CKD 0.16 UI before a
crossing (bench ``lane``, typical, 158 bits, still error-free). The measure now
folds the waveform across UI boundaries and takes the centre as the middle of
the span that is open at the threshold, with the height taken there; ``dsk``
was re-centred on it.
