Word clock domain unknown in the reset test
===========================================

The first reset test held both resets low from time 0 and found the core die's sideband output and its register read unknown throughout the reset. The word clock is `tx_clk` divided by a flop that the reset holds low, so the word domain's reset synchroniser saw no clock edge, and a reset that is low from the start gives Icarus no falling edge either, so no flop of that domain was ever reset. Silicon flops follow the reset level, so the logic was not changed. The test now starts with both resets high and pulls them low after 1 ns, as a power-on reset does, and every output is known from the first check on.
