Demultiplexer sampling late after CKD
=====================================

In the first `rx_div2` the `q` output was driven from the slave's feedback gate, two gates behind the slave's storage node, and `rx_dmx2` had 0.6u/1.2u and 1u/2u clock inverters. On the demultiplexer bench at typical, `ck500` rose 320 ps after CKD and the first stage sampled another 90 to 140 ps later. Data that changed 256 to 327 ps after the CKD rising edge gave errors, which is within 25 ps of a stream from an edge slicer that changes 100 ps after a CKE edge (350 ps after CKD for one parity of the quadrature lock). `q` is now driven straight from the slave's storage node by a 4u/6u inverter, the divider's clock inverters are 1.5u/3u and 2u/4u, and the demultiplexer's are 0.8u/1.6u and 1.5u/3u. At typical `ck500` now rises 177 ps after CKD and the failing span is 197 to 247 ps. The wide nmos in the output inverter also brings the rise and fall delays of `ck500` within 13 ps of each other, which narrows the failing span, because the rising and falling edge flops of the first stage each sample on one of those edges.
