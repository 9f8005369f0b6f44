Framed check aligned on a stale time-out count
==============================================

On the slow tables characterised from the transistors, case ``wake`` trained with every lane failed, ``eq`` at 15 everywhere and 64 errors in 64 checked words on every lane, although CKD sat near the centre of an open eye. The lane put beyond reach was framed at ``eq`` 15 there, but it never showed the marker in lane alignment, so that step ended on its time-out with ``align_count`` at 7. The count and ``align_started`` are cleared only by the next arm pulse, and the time-out term of ``align_apply`` did not ignore the clock of that pulse as the arrival term does. When the framed check armed the alignment, the stale count applied it at once. The PRBS words were then expected from the arm and not from the marker, so every lane failed the check. The time-out term now uses ``listening``, which leaves out the arm clock.

The second check at ``eq`` 15 could not recover the link either. Step 16 sent the alignment frame, whose markers were still arriving when the check armed, so the lanes were aligned on a marker of the old pattern. Step 16 now sends framing words, which carry no marker.

Neither path is reached on the nominal tables, because a lane beyond reach fails framing there and is given up before lane alignment. With both changes, the slow tables pass cases ``training`` and ``wake`` at seeds 1, 2 and 3, and the output of the logic bench on the nominal tables is unchanged.
