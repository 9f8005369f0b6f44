250 MHz divider on the wrong edge of ck500
==========================================

With the second `rx_div2` clocked by `ck500` itself, `ck250` toggles about 175 ps after each rising edge of `ck500` at typical, which is where the first stage of `rx_dmx4` changes its outputs. A copy of the nominal run of the demultiplexer testbench wired this way gave 17 errors in 112 bits at typical and 18 at slow and fast, against none with the intended wiring. The second stage must sample the pairs in the middle of their 2 ns hold, so the 250 MHz divider is clocked by `qb` of the 500 MHz divider and toggles on the falling edges of `ck500`. Every level that instantiates `rx_dmx4` must wire its dividers this way.
