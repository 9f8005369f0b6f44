Deskew range too short at fast for skews over a UI
==================================================

The logic bench with lane skews spread over 1.2 UI trains every lane on the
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
