Where the transistor lane's CPU goes
====================================

The transistor lane cost 3.9 CPU seconds a bit at the landing, where a lane of
this size was expected to cost about one. The deck of ``make lane-cost``
(typical, fixed codes, 24 bits, 12 ns) was cut into its parts and run with
``rusage all``: the two channel ladders alone, driven by ideal 50 ohm sources
with the lane's bank drivers on the neighbours; the transmit side (clocks,
``tx_lane``, both ladders, the bank drivers and the bank decoupling, each pad
ended in 50 ohm); the receiver alone, its pads driven through 50 ohm and 2 pF
from PRBS7 and clock sources at the lane's swing; and the whole lane. CPU
seconds a bit are over the deck's 24 bits, with its parsing. Other workers
shared the machine (load average 4 to 9), so every CPU figure below reads
high against a quiet machine, and only the ratios between rows carry over.

.. list-table:: Parts of the lane, Sparse, trapezoidal, typical, 12 ns, extracted ``rx_eq``
   :header-rows: 1

   * - Deck
     - Longest step
     - CPU s
     - CPU s a bit
     - Time points
     - Newton iterations
   * - Channel ladders alone
     - 10 ps
     - 4.8
     - 0.20
     - 1,627
     - 3,359
   * - Channel ladders alone
     - 20 ps
     - 3.9
     - 0.16
     - 1,172
     - 2,437
   * - Channel ladders alone
     - 40 ps
     - 2.7
     - 0.11
     - 1,011
     - 2,103
   * - Transmit side
     - 10 ps
     - 29.9
     - 1.25
     - 1,513
     - 5,007
   * - Transmit side
     - 20 ps
     - 22.2
     - 0.93
     - 1,087
     - 3,688
   * - Transmit side
     - 40 ps
     - 19.6
     - 0.82
     - 1,048
     - 3,585
   * - Receiver alone
     - 10 ps
     - 174.1
     - 7.25
     - 1,433
     - 5,319
   * - Receiver alone
     - 20 ps
     - 122.7
     - 5.11
     - 820
     - 3,295
   * - Receiver alone
     - 40 ps
     - 116.1
     - 4.84
     - 676
     - 3,025
   * - Whole lane
     - 10 ps
     - 237.0
     - 9.88
     - 1,510
     - 5,504
   * - Whole lane
     - 20 ps
     - 188.6
     - 7.86
     - 1,094
     - 4,133
   * - Whole lane
     - 40 ps
     - 177.9
     - 7.41
     - 1,051
     - 4,040
   * - Whole lane
     - 80 ps
     - 184.4
     - 7.68
     - 1,070
     - 4,122

The time goes into device evaluation. With Sparse, the matrix load took 78% of
the whole lane's analysis time and factor and solve 17%. The lane holds 2,341
MOS devices and 126 rppd resistors, all of them OSDI models (PSP 103 and R3),
2,115 of the MOS devices in the receiver, and each Newton iteration evaluates
every one of them, at about 13 us a device here. The receiver alone therefore
costs 57 to 65% of the lane, and the ladders alone 2%. CPU figures moved by up
to 15% with the load between rounds of runs (the whole lane on Sparse at 20 ps
took 188.6 s in the first round and 164.7 s in a later one), so the time
points and Newton iterations are the firmer measure. Every part takes close
to four Newton iterations a time point, and no tolerance option changed that
(3 ns of the receiver with abstol 1e-10, vntol 1e-5, chgtol 1e-13, reltol 2e-3
or bypass gave 683 to 708 iterations against 708).

The ladders still set the lane's time step. Alone they take 1,011 time points
in 12 ns at 40 ps, against 585 for the same sources with the lines taken out,
because the step must follow every edge along the line. Their structure hardly
matters: with the neighbours undriven they took 1,023, 1,108 and 1,079 points
with 10, 25 and 50 sections and 1,134 without the dielectric rungs, and at
20 ps four skin rungs fitted to 10 GHz took 1,101 points against 1,172 with
six. With three lossless T lines in place of the ladders (no loss and no
coupling, so for CPU only) the whole lane took 830 time points, 20% fewer
Newton iterations and 28% less CPU. The longest step binds the receiver, where
half of the steps are at the limit.

.. list-table:: Solver options, whole lane, typical, 12 ns
   :header-rows: 1

   * - Options
     - Longest step
     - CPU s
     - Time points
     - Iterations
     - CKD edges after 6 ns, against the 10 ps run
   * - Sparse, trapezoidal (as landed)
     - 20 ps
     - 188.6
     - 1,094
     - 4,133
     - 8 to 9 ps late
   * - KLU
     - 20 ps
     - 159.4
     - 1,094
     - 4,156
     - 8 to 9 ps late, every waveform the same as Sparse's
   * - Sparse, later round
     - 20 ps
     - 164.7
     - 1,094
     - 4,133
     -
   * - KLU, later round
     - 20 ps
     - 143.3
     - 1,094
     - 4,156
     -
   * - Gear
     - 20 ps
     - 218.2
     - 1,384
     - 5,093
     - 19 to 23 ps late
   * - reltol 3e-3
     - 20 ps
     - 157.9
     - 889
     - 3,399
     - 10 to 11 ps late
   * - trtol 20
     - 20 ps
     - 161.4
     - 877
     - 3,452
     - 10 to 11 ps late
   * - KLU
     - 40 ps
     - 146.2
     - 1,051
     - 4,055
     - 14 to 18 ps late
   * - KLU, trtol 20
     - 40 ps
     - 103.1
     - 691
     - 2,900
     - one clock cycle late, because the clocks started a cycle later
   * - KLU, 10-section ladder
     - 40 ps
     - 132.3
     - 955
     - 3,817
     - 17 to 22 ps late
   * - KLU, lossless T lines for the ladders
     - 20 ps
     - 114.5
     - 830
     - 3,345
     -

KLU takes the same time points as Sparse and gives the same waveforms to the
printed digits, at a quarter to a half of the factor and solve time, which
saved 13 to 15% of the lane. The lane skips the
operating point, which is where KLU had failed (note lane-cpu-cost), so every
transient of the lane bench now runs on KLU, and only the front end's
operating point keeps Sparse.

The lane's clock timing moves with the step. From 10 to 20 ps, CKE comes
5 ps later and CKD 9 ps later, and from 20 to 40 ps they move as much again,
because each of the 16 loaded stages of the deskew and quadrature lines gains
a fraction of a picosecond. ``ckd_from_eye_centre_ui`` stands 0.009 UI from its
limit at slow, and the phase detector's share of ones there changes within a
few picoseconds, so the longest step stays at 20 ps and the LTE tolerances
stay at their defaults.

The bank decoupling of the other sixteen lanes is now one ``decap`` and one
``rx_decap`` instance of m=16 each. A ramp on sixteen units and on one unit
of m=16 drew the same current to 0.35 pA, and the lane carries 60 OSDI devices
fewer.

Start-up characterisation
-------------------------

The start-up ran 14 transients of the lane with its front end: the pads run,
the check from the operating point, one response run for each of the 10
levels and two or three passes. The response runs now hold both pads at the
clock's mean, ramped with the rails, in place of the transmitter, the
channels and the bank drivers, and cost 5.4 CPU s against 17.5 s for a full
check. That response is about 10% off the full lane's (``vref_eq`` moves
itself by 0.30 V a volt there against 0.25), so the first pass now lands 17
to 45 mV off, and each pass corrects the response by Broyden's update from
the step taken and the change it made. The passes then stop at 0.5 mV rather
than 2 mV, with four at most, so that the start levels come out as close as
the full response gave them: three passes left every slow level within
0.1 mV at typical. The quiet runs take a 100 ps step, which moves their
levels at the check by 0.2 mV at most against 20 ps. Every check also ends
50 ps after its 1 ns window instead of 500 ps.

Bench ``lane`` after the cut
----------------------------

Bench ``lane`` was run with the landed code and with the cut side by side at
typical and at fast, so that both saw the same load, and with the cut alone at
slow (``signoff sim``, extracted ``rx_eq``, every other cell from its
schematic). The trained codes are the same in every run (67, 76, 12 at
typical, 60, 55, 11 at slow and 46, 71, 13 at fast), and so are the errors
(0 in 136, 136 and 134 bits), the energy, the eye at the combiner, the model's
eye and the phase detector's share of ones, to every printed digit. Only the
figures that follow the start levels moved, by less than their last printed
digit in the README. The landed start-up accepted any start within 2 mV, and
its residual went from +0.27 to -0.25 mV at fast, which moved ``vref_error_mv``
and ``vref_pp_mv`` by 0.02 mV. A start anywhere within that tolerance would
move them by about 0.08 mV, and CKD's phase against the eye is read on a grid
of 1/64 UI, so each change below lies inside the noise of its figure.

.. list-table:: Figures that moved, landed code against the cut
   :header-rows: 1

   * - Figure
     - Typical
     - Slow (landed code from the README)
     - Fast
   * - ``vref_error_mv``
     - 0.878 to 0.875
     - -0.1 to -0.102
     - 1.603 to 1.582
   * - ``vref_pp_mv``
     - 3.026 to 3.025
     - 2.9 to 2.934
     - 3.612 to 3.591
   * - ``ckd_from_eye_centre_ui``
     - -0.058623 to -0.058629
     - -0.091 to -0.0912
     - -0.020302 to -0.020285

.. list-table:: CPU of bench ``lane``, landed code against the cut, run side by side
   :header-rows: 1

   * - Corner
     - CPU s a bit
     - Start-up CPU s
     - Whole bench, training included
   * - Typical
     - 5.86 to 5.36
     - 238 to 122
     - 31.2 to 27.7 min
   * - Fast
     - 6.40 to 5.44
     - 161 to 68
     - 31.1 to 26.5 min

The typical pair ran before the quiet runs took their 100 ps step. With that
step, alone on a lighter load, the cut took 4.98 CPU s a bit and 75 s of
start-up at typical, and 4.46 s a bit and 93 s at slow. The
lane's own run took 9 to 15% less CPU and the start-up half or less, and the
model's training, which is not part of this cut, stayed at 330 to 500 CPU s.
Scaled from the 3.9 s a bit that the landing measured on a quiet machine, the
cut costs about 3.6 s a bit at typical.

Saved vectors and the start-up length
-------------------------------------

Every deck of the lane now saves only the vectors that it writes. ngspice
otherwise keeps all 12,250 unknowns of the lane at every time point and
linearizes them at the end, which took 1.46 GB after 80 bits of the typical
deck against 0.22 GB with the ``.save`` card, and about 4 GB after the 280
bits of a long run. An 80-bit deck wrote the same file to the byte either way,
with the same 3,680 time points and 14,727 Newton iterations, in 384.7 CPU s
against 396.5 s when the two ran side by side. Over the whole bench the saving
is lost in the load, and every printed figure stayed the same to its last
digit.

Bench ``lane`` was run as landed and with the ``.save`` card side by side at
typical and at slow, and one after the other at fast (``signoff sim``, 200 bits, extracted ``rx_eq``), with the
model characterised and trained in the run. The machine was more loaded than
for the first runs of the same day, which took 3.88 CPU s a bit at typical
and 3.27 s at slow with the landed code.

.. list-table:: CPU of bench ``lane``, landed code against the ``.save`` card, run side by side
   :header-rows: 1

   * - Corner
     - CPU s a bit
     - Start-up CPU s
     - Characterisation and training CPU s
     - Whole bench CPU s
   * - Typical
     - 4.43 to 4.45
     - 75.4 to 74.6
     - 250.2 to 242.4
     - 1,219 to 1,214
   * - Slow
     - 3.16 to 3.14
     - 72.0 to 70.5
     - 184.6 to 183.3
     - 896 to 888
   * - Fast, not side by side
     - 4.48 to 4.60
     - 83.4 to 63.5
     - 252.2 to 265.4
     - 1,240 to 1,256

Fast is the slowest corner at up to 20.9 CPU min, so the bench's time limit is
now 75 minutes. The start-up and the margin could not be cut (note
lane-startup-length).

Why 2 CPU seconds a bit is out of reach
---------------------------------------

The receiver alone took 89.3 CPU s on KLU at the kept 20 ps step in the later
round, 62% of the whole lane's 143.3 s, and almost all of that is the
evaluation of its 2,115 MOS devices at close to four Newton iterations a time
point. Even with a transmit side and channels that cost nothing, the lane
would cost about 2.2 CPU s a bit on a quiet machine, where it now costs about
3.6. These five attempts to go lower were measured and not kept:

#. A longer step. At 40 ps the lane took 6 to 8% less CPU, and the receiver
   alone 676 time points against 820, but CKD moved another 9 ps. With
   trtol 20 on top, the lane took 35% less CPU than at 20 ps, but CKE and
   CKD started one cycle later, so every clock edge moved by 1 ns.
#. Looser tolerances at 20 ps. reltol 3e-3 or trtol 20 cut the time points by
   a fifth and the CPU by 15%, but CKD came 1 to 2 ps later still. abstol,
   vntol, chgtol and bypass changed the Newton iterations by less than 4%,
   and Gear took 16% more CPU.
#. A cheaper channel. Ten sections at 40 ps took 10% less CPU than 25, but the
   ladder then misses the continuous line by 0.33 dB at 3 GHz, against the
   0.15 dB that ``test_channel`` allows, and 15 sections meet that bound with
   0.140 dB and the pulse bound with 1.42% against 1.5%, too close to keep.
   Fewer skin rungs save 6% of the ladders' time points at most. Lossless T
   lines in place of the ladders bound what a channel fitted with its delay
   taken out could save at 20% of the Newton iterations and 28% of the CPU,
   which would still leave about 2.6 CPU s a bit. Such a channel needs the
   coupling of the three lines in modes and a fit of their loss and
   impedance, and it was not built.
#. A PSP 103 compiled on this machine. The kit's PSP 103 Verilog-A source,
   compiled here with OpenVAF at ``--target_cpu x86-64-v2``, ran a chain of
   600 devices (inverters) 7% slower than the kit's own ``psp103.osdi``: 50.8 s
   of analysis against 47.1 s, with 13,524 Newton iterations in both, or about
   5.3 us a device evaluation. The target must stay generic rather than
   ``native``, because the library has to load on every machine of the
   project.
#. Bypass. ``.option bypass=1`` left the load time of the same chain at
   40.7 s against 40.4 s, because ngspice evaluates every OSDI device on every
   iteration.
