Deskew range too short at fast for skews across a UI
====================================================

The logic bench with lane skews spread across 1.2 UI trains every lane on the
typical tables, but not on the model's nominal fast tables. There the deskew
line spans 834 to 1402 ps, 568 ps in all, so a lock point at least 150 ps from
both ends exists only for 268 ps of every 500 ps of skew. Lanes whose skew
fell outside that window (lanes 6, 9, 10 and 15, at 225 to 380 ps) ended
with ``dsk`` at or next to code 0 or 128 and were marked failed, so training
stopped with more than one failed lane, in case ``temperature`` at -20 C and
in case ``repair`` on the fast tables. With the tables' own skews, which lie within 36 ps of each
other, the same cases pass.

The plan sets the line's range at 800 ps at fast, which leaves a lock point
150 ps from either end for every skew. Until the line reaches it, the fast
rows of the logic bench stay open.

The temperature ramps give the drift that the end margin must hold. With the
tables' own skews and seeds 1 to 3, one lane's ``dsk`` moved at most 12 units
(46 to 51 ps) down from its lock at -20 C as the fast tables were ramped to
105 C, and at most 4 units (36 to 49 ps) up from its lock at 105 C as the slow
tables were ramped to -20 C. Counting the loop's dither, no lane spanned more
than 12 units (about 50 ps) at fast or 5 units (about 60 ps) at slow. With
skews spread across 1.2 UI the slow ramp gives the same figures, and the fast
ramp does not run because training fails at -20 C. Training can take place at
either end of the range, so a lock point can drift about 60 ps towards either
end of the line. The drift alone would call for one UI plus about 120 ps
(620 ps), and the 150 ps margin of the training, which holds the drift about
two and a half times over, calls for the plan's 800 ps.

A line of PMOS gate units that spans 815 ps at fast (note deskew-range-fast)
trained every lane on the fast tables with the same skews, but case
``temperature`` still counted 2486 word errors in the ramp from -20 to 105 C,
because the line's own drift at code 128 grew to 136 ps. That line is kept out
of the lane.
