Code sweep too slow for its budget
==================================

The first ``deskew`` bench held each code until one edge had crossed the whole
line and matched input and output edges by count. At the slow corner the line
delay reaches 2.6 ns, so each code needed 3 to 4 ns and the run took more than
4 minutes of CPU. A pulse lost at one code also shifted the count for every
later code.

The bench now steps the code every 2.2 ns and follows single edges from node
to node along the line. Code k changes only stage (k-1) mod 8, so the edge
taken is the first to reach that stage after the change, and the bench fails
if the next step could reach that edge before it has left the next stage. A
run takes about 85 s of CPU at each corner.

With only 100 ps between a step and the edge taken, an edge that followed the
step closely was still disturbed by the charge of the newly switched unit, and
single steps at the slow corner read up to 2.5 ps high or low. The bench now
waits 250 ps.
