* Transmit lane, data and forwarded clock

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb en pad_data pad_clk vdd vss

* Each clock pin and its complement load every tx_mux2 on it by 4 to 8 fF, so ck250 drives four of them (about 30 fF),
* ck500 two (about 15 fF) and ck1g two, the last serialiser stage and the clock mux (about 15 fF).

* data path
xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb data vdd vss tx_ser8
xdata_driver data en pad_data vdd vss tx_sst

* forwarded clock, a copy of the last serialiser stage sending 1 then 0
xclock_mux vdd vss ck1g ck1gb clock vdd vss tx_mux2
xclock_driver clock en pad_clk vdd vss tx_sst

* supply decoupling
xdecap vdd vss decap

.ends tx_lane
