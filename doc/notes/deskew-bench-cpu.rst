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

Shorter holds
-------------

The bench later took 150 to 250 CPU s a corner, depending on the load of the
machine. The edge taken for a code waits out the 250 ps settle and up to one
clock period for its second polarity, and must then clear two stages. At slow
those two stages take 190 ps at code 1 and up to 570 ps near code 128
(schematic), so the fixed 2.2 ns was needed only there. Code k is now held
for 1.7 ns plus 3 ps for each unit that is on (``period`` and ``growth`` in the
deck). That leaves at least 138 ps more than the worst wait, the two stages
and the bench's own 100 ps margin need at slow, and the transient ends at
249.2 ns instead of 288.8 ns. The time points and Newton iterations fell by
12%.

The 128 code bits are now driven through ideal 1 kohm resistors. The kit's
``rppd`` model had taken a quarter of the CPU, and with the same schedule no
code's delay moved by more than 0.2 ps without it.

Two other changes were tried and left out. A longest time step of 40 ps
instead of 20 ps saved 29% of the time points but moved the largest step at
typical from 9.15 to 19.07 ps and the largest duty error from 3.5 to 12.4 ps.
KLU gave the same waveforms as Sparse and no saving, because loading the
devices takes nearly nine tenths of the time.

With the time points in new places, a single code's rise or fall delay moves
by 0.3 to 0.4 ps rms and by up to 2 ps, which is the bench's own noise. The
rows' figures, each the largest or smallest over 129 codes, moved within it.

.. list-table:: Bench ``deskew`` before and after, schematic
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Largest duty error
     - CPU s
   * - typical
     - 981.43 and 981.38 ps
     - 9.15 and 9.20 ps
     - 3.50 and 3.20 ps
     - 149 and 98
   * - slow
     - 1543.50 and 1543.50 ps
     - 13.65 and 13.65 ps
     - 6.21 and 5.78 ps
     - 166 and 85
   * - fast
     - 614.18 and 614.03 ps
     - 6.45 and 6.90 ps
     - 2.85 and 2.24 ps
     - 153 and 103

The CPU figures come from runs at a load of about five on the eight cores.
The old deck took 245 CPU s at typical at a load of six and a half and 149 s
at four and a half, so only runs made at about the same load are compared.

Short hold after stage 7
------------------------

Code k changes stage (k-1) mod 8, and the next step changes the stage after
it, so the edge taken for a code must clear two stages before that step.
When the changed stage is stage 7, the next step falls on stage 0, which the
edge left six stages earlier. The 16 codes that end on stage 7 are now held
for 1.2 ns instead of 1.7 ns plus 3 ps a unit (``short_hold`` in the deck),
and the transient ends at 238.82 ns instead of 249.2 ns.

The bench now checks every code against the stage that the next step loads,
stage 0 included, and prints the least room left before a step. The edge of
a code that ends on stage 7 reaches that stage at most 1.25 ns after the step
and left stage 0 six stage delays before. Those six stages take about 320 ps
at fast with code 8, so at least 170 ps remain whatever the clock's phase.

.. list-table:: Bench ``deskew`` with the short hold, schematic
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Largest duty error
     - Least room, long and short holds
   * - typical
     - 981.38 and 981.43 ps
     - 9.20 and 9.10 ps
     - 3.20 and 4.00 ps
     - 244 and 462 ps
   * - slow
     - 1543.50 and 1543.40 ps
     - 13.65 and 13.45 ps
     - 5.78 and 5.84 ps
     - 167 and 776 ps
   * - fast
     - 614.03 and 614.13 ps
     - 6.90 and 6.30 ps
     - 2.24 and 3.42 ps
     - 265 and 338 ps

The new schedule puts the time points elsewhere, and single codes' rise minus
fall moved by 0.55 to 0.73 ps rms. The largest changes were 2.0 ps at
typical, 4.7 ps at slow (code 122) and 2.1 ps at fast. No group of codes
moved on average, and the codes on stages 7 and 0 moved by less than 0.2 ps
in the mean. For comparison, a rerun of the old deck at fast with a longest
step of 19.9 ps instead of 20 ps moved single codes by 0.39 ps rms and up to
1.3 ps. The largest duty errors at typical (code 15) and fast (code 23) rose
within this noise, and every row keeps its margin. The new deck at fast with
a 19.9 ps step gave 2.62 ps, with code 23 back at 2.31 ps, so in four runs
that differ only in their time points the figure at fast lay between 2.24
and 3.42 ps.

At slow the run takes 15456 time points and 58511 Newton iterations instead
of 16069 and 60875, 3.8% fewer. Run in turn on the same machine, the two decks
took 104.4 and 98.7 CPU s.
