Kick between the four slicers
=============================

Without neutralisation, the four slicers on one input pair moved `inp - inn` by up to 6.4 mV at slow in the quiet window of the retimer testbench, above the 5 mV that another slicer's sample may take. Dummy transistors from each input to the opposite pair drain cancel the drain coupling. Dummies of half the pair's width (4 um) left 2.0 mV, 2.5 um left 1.3 mV and 3 um left 0.5 mV at slow. With 3 um dummies and the final tail the kick is 1.24 mV at slow, 0.72 mV at typical and 0.95 mV at fast. Note that the dummies add about half the pair's gate area to the combiner load.
