* One to four demultiplexer

.subckt rx_dmx4 d ck500 ck250 q0 q1 q2 q3 vdd vss

* split into pairs at 500 MHz
* q1 of rx_dmx2 is taken on the falling edge, so it holds the earlier bit.
Xpair d ck500 late early vdd vss rx_dmx2

* split each half at 250 MHz
* The pair changes just after each rising edge of ck500, so ck250 must toggle
* on the falling edges of ck500, from a divider clocked by its complement.
Xearly early ck250 q2 q0 vdd vss rx_dmx2
Xlate late ck250 q3 q1 vdd vss rx_dmx2
.ends rx_dmx4
