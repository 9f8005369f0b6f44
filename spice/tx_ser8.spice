* 8:1 serialiser tree
* d0 reaches q 3.5 ns plus one tx_mux2 delay after the ck250 rising edge that launches the word (3.61 ns at typical, 3.65 ns at slow, 3.58 ns at fast), and d1 to d7 follow one UI apart.
* Every clock rises at that edge, and the inputs must change while ck250 is high, shortly after that edge.

.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb q vdd vss

* 250 MHz stage, pairs of bits four UI apart
xpair04 d0 d4 ck250 ck250b even_low vdd vss tx_mux2
xpair26 d2 d6 ck250 ck250b even_high vdd vss tx_mux2
xpair15 d1 d5 ck250 ck250b odd_low vdd vss tx_mux2
xpair37 d3 d7 ck250 ck250b odd_high vdd vss tx_mux2

* 500 MHz stage, even and odd bits
xeven even_low even_high ck500 ck500b even vdd vss tx_mux2
xodd odd_low odd_high ck500 ck500b odd vdd vss tx_mux2

* 1 GHz stage
xfinal even odd ck1g ck1gb q vdd vss tx_mux2

.ends tx_ser8
