Retiming flop too slow at the slow corner
=========================================

With 0.5 um pass gates and inverters, the flop's `q` fell about 200 ps after the rising edge of `ckb` at slow, so the retimer testbench found every 0 late at its first check, at every input amplitude (76 of 144 bits). The pass gates are now 1 um and the master inverter 2 um over 1 um, while the keepers stay minimum. No bit from 5 mV up is now late at any corner.
