Incomplete precharge gave the slicer memory at slow
===================================================

With 1 um precharge devices, the output that had been pulled low was still about 10 mV below its partner at the next rising edge of `ck` at the slow corner. The slicer then favoured repeating its last decision, which the ramp in the slicer testbench showed as 0.9 mV of offset at 0.85 V and 1.9 mV at 1.0 V of common mode, and which turned alternating small inputs into wrong bits. The precharge devices on `sn` and `rn` are now 2 um wide and a 1 um PMOS shorts `sn` to `rn` while `ck` is low. At 1.0 V of common mode the offset at slow fell from 1.9 mV to within one ramp step (1 mV) of zero.
