Phase detector threshold outside the first sweep
================================================

The first phase detector bench swept the `d` edge from 30 ps before to 30 ps after the `ck` edge and found no change of decision. The rising edge flop of `rx_dmx2` samples after its own two clock inverters, so at typical its decision changes when `d` rises 43 ps after `ck` at the cell's pins. The bench now sweeps from -20 to 160 ps in 10 ps steps and then in 1 ps steps across the change. The DLL locks with this offset between the replica and CKEB unless the `d` side of the detector gets a matching delay.
