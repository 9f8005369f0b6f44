OTTRA reference against the data pattern, the lane's front end behind the channel with every aggressor switching

.include build/channel/channel.spice
.include bench/package.spice
.include bench/eq_load.inc

* Feed the core supply, and vddt through the bank's package path with every lane's decoupling
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0
Vboard vddt_board 0 {vdd}
Xpackage vddt_board vddt pkg_rail

Xdecap0 vddt vss rx_decap
Xdecap1 vddt vss rx_decap
Xdecap2 vddt vss rx_decap
Xdecap3 vddt vss rx_decap
Xdecap4 vddt vss rx_decap
Xdecap5 vddt vss rx_decap
Xdecap6 vddt vss rx_decap
Xdecap7 vddt vss rx_decap
Xdecap8 vddt vss rx_decap
Xdecap9 vddt vss rx_decap
Xdecap10 vddt vss rx_decap
Xdecap11 vddt vss rx_decap
Xdecap12 vddt vss rx_decap
Xdecap13 vddt vss rx_decap
Xdecap14 vddt vss rx_decap
Xdecap15 vddt vss rx_decap
Xdecap16 vddt vss rx_decap

* Drive PRBS7 on the data line and the 1 GHz clock on the clock line, 50 ohm sources with 30 ps edges;
* every pattern repeats after 127 bits
Vdata data_source 0 pwl(0.000n {vdd} 0.735n {vdd} 0.765n 0 1.235n 0 1.265n {vdd} 3.235n {vdd} 3.265n 0 3.735n 0 3.765n {vdd} 4.735n {vdd} 4.765n 0 6.235n 0 6.265n {vdd} 7.235n {vdd} 7.265n 0 7.735n 0 7.765n {vdd} 8.235n {vdd} 8.265n 0 9.235n 0 9.265n {vdd} 9.735n {vdd} 9.765n 0 10.235n 0 10.265n {vdd} 11.735n {vdd} 11.765n 0 12.235n 0 12.265n {vdd} 13.735n {vdd} 13.765n 0 14.735n 0 14.765n {vdd} 15.735n {vdd} 15.765n 0 16.735n 0 16.765n {vdd} 17.235n {vdd} 17.265n 0 17.735n 0 17.765n {vdd} 18.235n {vdd} 18.265n 0 18.735n 0 18.765n {vdd} 19.235n {vdd} 19.265n 0 19.735n 0 19.765n {vdd} 23.235n {vdd} 23.265n 0 26.235n 0 26.265n {vdd} 26.735n {vdd} 26.765n 0 29.235n 0 29.265n {vdd} 30.235n {vdd} 30.265n 0 32.235n 0 32.265n {vdd} 32.735n {vdd} 32.765n 0 33.235n 0 33.265n {vdd} 33.735n {vdd} 33.765n 0 35.235n 0 35.265n {vdd} 37.235n {vdd} 37.265n 0 38.235n 0 38.265n {vdd} 38.735n {vdd} 38.765n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 41.235n 0 41.265n {vdd} 42.235n {vdd} 42.265n 0 43.235n 0 43.265n {vdd} 44.735n {vdd} 44.765n 0 45.235n 0 45.265n {vdd} 45.735n {vdd} 45.765n 0 46.235n 0 46.265n {vdd} 46.735n {vdd} 46.765n 0 47.735n 0 47.765n {vdd} 50.235n {vdd} 50.265n 0 50.735n 0 50.765n {vdd} 51.235n {vdd} 51.265n 0 53.235n 0 53.265n {vdd} 54.735n {vdd} 54.765n 0 56.235n 0 56.265n {vdd} 56.735n {vdd} 56.765n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 59.235n 0 59.265n {vdd} 60.235n {vdd} 60.265n 0 60.735n 0 60.765n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.235n 0 63.265n {vdd} 63.500n {vdd}) r=0
Rdata data_source data_line 50
Vclock clock_source 0 pulse(0 {vdd} 0.235n 30p 30p 470p 1n)
Rclock clock_source clock_line 50

* Drive the four neighbours of the two lines
Vdata_a data_a_source 0 pwl(0.000n 0 0.235n 0 0.265n {vdd} 1.235n {vdd} 1.265n 0 1.735n 0 1.765n {vdd} 2.735n {vdd} 2.765n 0 3.735n 0 3.765n {vdd} 4.235n {vdd} 4.265n 0 4.735n 0 4.765n {vdd} 6.235n {vdd} 6.265n 0 7.235n 0 7.265n {vdd} 7.735n {vdd} 7.765n 0 8.235n 0 8.265n {vdd} 9.235n {vdd} 9.265n 0 9.735n 0 9.765n {vdd} 10.235n {vdd} 10.265n 0 10.735n 0 10.765n {vdd} 12.235n {vdd} 12.265n 0 13.235n 0 13.265n {vdd} 13.735n {vdd} 13.765n 0 14.235n 0 14.265n {vdd} 15.735n {vdd} 15.765n 0 16.235n 0 16.265n {vdd} 18.235n {vdd} 18.265n 0 19.235n 0 19.265n {vdd} 19.735n {vdd} 19.765n 0 20.235n 0 20.265n {vdd} 21.735n {vdd} 21.765n 0 22.735n 0 22.765n {vdd} 23.735n {vdd} 23.765n 0 25.235n 0 25.265n {vdd} 25.735n {vdd} 25.765n 0 26.235n 0 26.265n {vdd} 27.735n {vdd} 27.765n 0 28.735n 0 28.765n {vdd} 29.235n {vdd} 29.265n 0 29.735n 0 29.765n {vdd} 30.235n {vdd} 30.265n 0 30.735n 0 30.765n {vdd} 31.235n {vdd} 31.265n 0 32.235n 0 32.265n {vdd} 33.735n {vdd} 33.765n 0 34.735n 0 34.765n {vdd} 35.235n {vdd} 35.265n 0 35.735n 0 35.765n {vdd} 38.735n {vdd} 38.765n 0 39.235n 0 39.265n {vdd} 39.735n {vdd} 39.765n 0 40.735n 0 40.765n {vdd} 41.235n {vdd} 41.265n 0 41.735n 0 41.765n {vdd} 43.235n {vdd} 43.265n 0 45.735n 0 45.765n {vdd} 47.235n {vdd} 47.265n 0 47.735n 0 47.765n {vdd} 49.235n {vdd} 49.265n 0 50.235n 0 50.265n {vdd} 50.735n {vdd} 50.765n 0 52.735n 0 52.765n {vdd} 53.235n {vdd} 53.265n 0 54.235n 0 54.265n {vdd} 55.235n {vdd} 55.265n 0 56.235n 0 56.265n {vdd} 56.735n {vdd} 56.765n 0 57.235n 0 57.265n {vdd} 58.235n {vdd} 58.265n 0 59.735n 0 59.765n {vdd} 60.735n {vdd} 60.765n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.500n 0) r=0
Rdata_a data_a_source data_a_near 50
Vdata_b data_b_source 0 pwl(0.000n {vdd} 0.235n {vdd} 0.265n 0 1.235n 0 1.265n {vdd} 1.735n {vdd} 1.765n 0 2.735n 0 2.765n {vdd} 4.235n {vdd} 4.265n 0 4.735n 0 4.765n {vdd} 6.735n {vdd} 6.765n 0 7.235n 0 7.265n {vdd} 7.735n {vdd} 7.765n 0 8.235n 0 8.265n {vdd} 9.235n {vdd} 9.265n 0 9.735n 0 9.765n {vdd} 10.235n {vdd} 10.265n 0 11.235n 0 11.265n {vdd} 12.235n {vdd} 12.265n 0 13.735n 0 13.765n {vdd} 15.735n {vdd} 15.765n 0 16.235n 0 16.265n {vdd} 17.735n {vdd} 17.765n 0 18.235n 0 18.265n {vdd} 18.735n {vdd} 18.765n 0 19.235n 0 19.265n {vdd} 19.735n {vdd} 19.765n 0 20.735n 0 20.765n {vdd} 21.235n {vdd} 21.265n 0 22.735n 0 22.765n {vdd} 23.735n {vdd} 23.765n 0 24.735n 0 24.765n {vdd} 27.235n {vdd} 27.265n 0 27.735n 0 27.765n {vdd} 28.735n {vdd} 28.765n 0 29.735n 0 29.765n {vdd} 30.235n {vdd} 30.265n 0 30.735n 0 30.765n {vdd} 31.235n {vdd} 31.265n 0 31.735n 0 31.765n {vdd} 32.235n {vdd} 32.265n 0 34.235n 0 34.265n {vdd} 35.235n {vdd} 35.265n 0 35.735n 0 35.765n {vdd} 36.235n {vdd} 36.265n 0 36.735n 0 36.765n {vdd} 39.735n {vdd} 39.765n 0 41.235n 0 41.265n {vdd} 41.735n {vdd} 41.765n 0 42.235n 0 42.265n {vdd} 44.235n {vdd} 44.265n 0 46.735n 0 46.765n {vdd} 47.235n {vdd} 47.265n 0 48.235n 0 48.265n {vdd} 49.735n {vdd} 49.765n 0 51.235n 0 51.265n {vdd} 51.735n {vdd} 51.765n 0 53.735n 0 53.765n {vdd} 54.735n {vdd} 54.765n 0 55.235n 0 55.265n {vdd} 55.735n {vdd} 55.765n 0 56.735n 0 56.765n {vdd} 57.235n {vdd} 57.265n 0 58.235n 0 58.265n {vdd} 59.235n {vdd} 59.265n 0 60.735n 0 60.765n {vdd} 61.235n {vdd} 61.265n 0 61.735n 0 61.765n {vdd} 63.500n {vdd}) r=0
Rdata_b data_b_source data_b_near 50
Vclock_a clock_a_source 0 pwl(0.000n 0 0.235n 0 0.265n {vdd} 2.235n {vdd} 2.265n 0 3.235n 0 3.265n {vdd} 4.235n {vdd} 4.265n 0 4.735n 0 4.765n {vdd} 5.235n {vdd} 5.265n 0 5.735n 0 5.765n {vdd} 6.735n {vdd} 6.765n 0 7.235n 0 7.265n {vdd} 7.735n {vdd} 7.765n 0 9.235n 0 9.265n {vdd} 9.735n {vdd} 9.765n 0 10.235n 0 10.265n {vdd} 10.735n {vdd} 10.765n 0 11.235n 0 11.265n {vdd} 13.235n {vdd} 13.265n 0 13.735n 0 13.765n {vdd} 15.235n {vdd} 15.265n 0 16.235n 0 16.265n {vdd} 18.735n {vdd} 18.765n 0 20.235n 0 20.265n {vdd} 21.235n {vdd} 21.265n 0 22.235n 0 22.265n {vdd} 22.735n {vdd} 22.765n 0 23.235n 0 23.265n {vdd} 23.735n {vdd} 23.765n 0 25.735n 0 25.765n {vdd} 26.235n {vdd} 26.265n 0 27.235n 0 27.265n {vdd} 27.735n {vdd} 27.765n 0 28.235n 0 28.265n {vdd} 28.735n {vdd} 28.765n 0 29.235n 0 29.265n {vdd} 31.235n {vdd} 31.265n 0 32.735n 0 32.765n {vdd} 33.735n {vdd} 33.765n 0 34.235n 0 34.265n {vdd} 36.735n {vdd} 36.765n 0 38.235n 0 38.265n {vdd} 38.735n {vdd} 38.765n 0 39.735n 0 39.765n {vdd} 40.235n {vdd} 40.265n 0 40.735n 0 40.765n {vdd} 41.735n {vdd} 41.765n 0 43.735n 0 43.765n {vdd} 44.235n {vdd} 44.265n 0 45.235n 0 45.265n {vdd} 46.235n {vdd} 46.265n 0 46.735n 0 46.765n {vdd} 48.235n {vdd} 48.265n 0 48.735n 0 48.765n {vdd} 49.235n {vdd} 49.265n 0 50.735n 0 50.765n {vdd} 51.735n {vdd} 51.765n 0 52.235n 0 52.265n {vdd} 52.735n {vdd} 52.765n 0 53.235n 0 53.265n {vdd} 54.235n {vdd} 54.265n 0 55.235n 0 55.265n {vdd} 56.735n {vdd} 56.765n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 58.735n 0 58.765n {vdd} 60.735n {vdd} 60.765n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.500n 0) r=0
Rclock_a clock_a_source clock_a_near 50
Vclock_b clock_b_source 0 pwl(0.000n 0 0.235n 0 0.265n {vdd} 0.735n {vdd} 0.765n 0 1.735n 0 1.765n {vdd} 2.735n {vdd} 2.765n 0 3.235n 0 3.265n {vdd} 4.735n {vdd} 4.765n 0 5.235n 0 5.265n {vdd} 5.735n {vdd} 5.765n 0 6.735n 0 6.765n {vdd} 8.235n {vdd} 8.265n 0 8.735n 0 8.765n {vdd} 9.235n {vdd} 9.265n 0 9.735n 0 9.765n {vdd} 10.735n {vdd} 10.765n 0 11.735n 0 11.765n {vdd} 13.235n {vdd} 13.265n 0 13.735n 0 13.765n {vdd} 14.235n {vdd} 14.265n 0 15.235n 0 15.265n {vdd} 17.235n {vdd} 17.265n 0 17.735n 0 17.765n {vdd} 18.235n {vdd} 18.265n 0 18.735n 0 18.765n {vdd} 19.235n {vdd} 19.265n 0 20.235n 0 20.265n {vdd} 21.735n {vdd} 21.765n 0 22.235n 0 22.265n {vdd} 22.735n {vdd} 22.765n 0 24.235n 0 24.265n {vdd} 26.735n {vdd} 26.765n 0 27.235n 0 27.265n {vdd} 27.735n {vdd} 27.765n 0 28.735n 0 28.765n {vdd} 30.235n {vdd} 30.265n 0 31.235n 0 31.265n {vdd} 31.735n {vdd} 31.765n 0 33.735n 0 33.765n {vdd} 35.235n {vdd} 35.265n 0 35.735n 0 35.765n {vdd} 36.235n {vdd} 36.265n 0 37.235n 0 37.265n {vdd} 37.735n {vdd} 37.765n 0 38.235n 0 38.265n {vdd} 39.235n {vdd} 39.265n 0 40.735n 0 40.765n {vdd} 41.235n {vdd} 41.265n 0 42.235n 0 42.265n {vdd} 43.735n {vdd} 43.765n 0 44.235n 0 44.265n {vdd} 45.735n {vdd} 45.765n 0 46.235n 0 46.265n {vdd} 46.735n {vdd} 46.765n 0 47.735n 0 47.765n {vdd} 48.735n {vdd} 48.765n 0 49.235n 0 49.265n {vdd} 49.735n {vdd} 49.765n 0 50.735n 0 50.765n {vdd} 51.735n {vdd} 51.765n 0 52.735n 0 52.765n {vdd} 54.235n {vdd} 54.265n 0 54.735n 0 54.765n {vdd} 55.235n {vdd} 55.265n 0 55.735n 0 55.765n {vdd} 57.235n {vdd} 57.265n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 58.735n 0 58.765n {vdd} 59.235n {vdd} 59.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 61.235n 0 61.265n {vdd} 63.235n {vdd} 63.265n 0 63.500n 0) r=0
Rclock_b clock_b_source clock_b_near 50

* Channels, each line between its two neighbours, and the neighbours' terminations
Xchannel_data data_a_near data_line data_b_near data_a_far pad_data data_b_far vss channel3
Xchannel_clock clock_a_near clock_line clock_b_near clock_a_far pad_clk clock_b_far vss channel3
Cpad_data pad_data vss 200f
Cpad_clock pad_clk vss 200f
Rterm_data_a data_a_far vddt 50
Cpad_data_a data_a_far vss 200f
Rterm_data_b data_b_far vddt 50
Cpad_data_b data_b_far vss 200f
Rterm_clock_a clock_a_far vddt 50
Cpad_clock_a clock_a_far vss 200f
Rterm_clock_b clock_b_far vddt 50
Cpad_clock_b clock_b_far vss 200f

* Drive the other twelve lanes of the bank straight into their terminations on vddt
Vlane4 lane4_source 0 pwl(0.000n {vdd} 0.735n {vdd} 0.765n 0 4.235n 0 4.265n {vdd} 7.235n {vdd} 7.265n 0 7.735n 0 7.765n {vdd} 8.235n {vdd} 8.265n 0 11.235n 0 11.265n {vdd} 11.735n {vdd} 11.765n 0 14.235n 0 14.265n {vdd} 15.735n {vdd} 15.765n 0 18.235n 0 18.265n {vdd} 19.235n {vdd} 19.265n 0 21.235n 0 21.265n {vdd} 21.735n {vdd} 21.765n 0 22.735n 0 22.765n {vdd} 23.235n {vdd} 23.265n 0 25.235n 0 25.265n {vdd} 25.735n {vdd} 25.765n 0 26.235n 0 26.265n {vdd} 26.735n {vdd} 26.765n 0 28.235n 0 28.265n {vdd} 29.235n {vdd} 29.265n 0 29.735n 0 29.765n {vdd} 30.735n {vdd} 30.765n 0 32.235n 0 32.265n {vdd} 34.235n {vdd} 34.265n 0 35.235n 0 35.265n {vdd} 35.735n {vdd} 35.765n 0 36.235n 0 36.265n {vdd} 37.235n {vdd} 37.265n 0 37.735n 0 37.765n {vdd} 38.235n {vdd} 38.265n 0 39.235n 0 39.265n {vdd} 39.735n {vdd} 39.765n 0 41.235n 0 41.265n {vdd} 41.735n {vdd} 41.765n 0 42.235n 0 42.265n {vdd} 43.735n {vdd} 43.765n 0 44.235n 0 44.265n {vdd} 45.735n {vdd} 45.765n 0 46.235n 0 46.265n {vdd} 47.235n {vdd} 47.265n 0 48.235n 0 48.265n {vdd} 49.735n {vdd} 49.765n 0 50.735n 0 50.765n {vdd} 51.735n {vdd} 51.765n 0 52.735n 0 52.765n {vdd} 53.735n {vdd} 53.765n 0 54.235n 0 54.265n {vdd} 54.735n {vdd} 54.765n 0 55.235n 0 55.265n {vdd} 55.735n {vdd} 55.765n 0 56.735n 0 56.765n {vdd} 57.235n {vdd} 57.265n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 58.735n 0 58.765n {vdd} 59.235n {vdd} 59.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 60.735n 0 60.765n {vdd} 63.500n {vdd}) r=0
Rlane4 lane4_source lane4 50
Rterm_lane4 lane4 vddt 50
Cpad_lane4 lane4 vss 200f
Vlane5 lane5_source 0 pwl(0.000n {vdd} 0.235n {vdd} 0.265n 0 1.235n 0 1.265n {vdd} 1.735n {vdd} 1.765n 0 3.235n 0 3.265n {vdd} 3.735n {vdd} 3.765n 0 5.735n 0 5.765n {vdd} 6.235n {vdd} 6.265n 0 7.235n 0 7.265n {vdd} 7.735n {vdd} 7.765n 0 8.235n 0 8.265n {vdd} 9.235n {vdd} 9.265n 0 10.235n 0 10.265n {vdd} 11.235n {vdd} 11.265n 0 12.735n 0 12.765n {vdd} 13.735n {vdd} 13.765n 0 14.235n 0 14.265n {vdd} 15.735n {vdd} 15.765n 0 16.235n 0 16.265n {vdd} 16.735n {vdd} 16.765n 0 17.235n 0 17.265n {vdd} 17.735n {vdd} 17.765n 0 18.235n 0 18.265n {vdd} 18.735n {vdd} 18.765n 0 19.735n 0 19.765n {vdd} 20.235n {vdd} 20.265n 0 20.735n 0 20.765n {vdd} 21.735n {vdd} 21.765n 0 22.735n 0 22.765n {vdd} 26.235n {vdd} 26.265n 0 26.735n 0 26.765n {vdd} 28.235n {vdd} 28.265n 0 28.735n 0 28.765n {vdd} 29.235n {vdd} 29.265n 0 29.735n 0 29.765n {vdd} 30.235n {vdd} 30.265n 0 33.235n 0 33.265n {vdd} 34.235n {vdd} 34.265n 0 35.235n 0 35.265n {vdd} 37.735n {vdd} 37.765n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 41.235n 0 41.265n {vdd} 41.735n {vdd} 41.765n 0 42.235n 0 42.265n {vdd} 42.735n {vdd} 42.765n 0 44.735n 0 44.765n {vdd} 45.235n {vdd} 45.265n 0 47.235n 0 47.265n {vdd} 50.235n {vdd} 50.265n 0 51.735n 0 51.765n {vdd} 52.735n {vdd} 52.765n 0 54.235n 0 54.265n {vdd} 54.735n {vdd} 54.765n 0 57.235n 0 57.265n {vdd} 57.735n {vdd} 57.765n 0 58.735n 0 58.765n {vdd} 59.235n {vdd} 59.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 61.235n 0 61.265n {vdd} 62.235n {vdd} 62.265n 0 63.235n 0 63.265n {vdd} 63.500n {vdd}) r=0
Rlane5 lane5_source lane5 50
Rterm_lane5 lane5 vddt 50
Cpad_lane5 lane5 vss 200f
Vlane6 lane6_source 0 pwl(0.000n {vdd} 1.735n {vdd} 1.765n 0 2.235n 0 2.265n {vdd} 3.235n {vdd} 3.265n 0 4.235n 0 4.265n {vdd} 4.735n {vdd} 4.765n 0 5.235n 0 5.265n {vdd} 7.235n {vdd} 7.265n 0 8.735n 0 8.765n {vdd} 9.735n {vdd} 9.765n 0 10.235n 0 10.265n {vdd} 10.735n {vdd} 10.765n 0 11.235n 0 11.265n {vdd} 12.735n {vdd} 12.765n 0 14.235n 0 14.265n {vdd} 14.735n {vdd} 14.765n 0 15.735n 0 15.765n {vdd} 16.235n {vdd} 16.265n 0 16.735n 0 16.765n {vdd} 18.735n {vdd} 18.765n 0 19.735n 0 19.765n {vdd} 20.235n {vdd} 20.265n 0 21.235n 0 21.265n {vdd} 22.235n {vdd} 22.265n 0 22.735n 0 22.765n {vdd} 24.235n {vdd} 24.265n 0 25.735n 0 25.765n {vdd} 26.235n {vdd} 26.265n 0 26.735n 0 26.765n {vdd} 27.735n {vdd} 27.765n 0 28.235n 0 28.265n {vdd} 28.735n {vdd} 28.765n 0 29.235n 0 29.265n {vdd} 30.235n {vdd} 30.265n 0 31.235n 0 31.265n {vdd} 31.735n {vdd} 31.765n 0 32.735n 0 32.765n {vdd} 34.235n {vdd} 34.265n 0 34.735n 0 34.765n {vdd} 36.735n {vdd} 36.765n 0 37.235n 0 37.265n {vdd} 37.735n {vdd} 37.765n 0 38.235n 0 38.265n {vdd} 39.235n {vdd} 39.265n 0 39.735n 0 39.765n {vdd} 40.235n {vdd} 40.265n 0 41.235n 0 41.265n {vdd} 42.235n {vdd} 42.265n 0 43.735n 0 43.765n {vdd} 45.735n {vdd} 45.765n 0 46.235n 0 46.265n {vdd} 47.735n {vdd} 47.765n 0 48.235n 0 48.265n {vdd} 48.735n {vdd} 48.765n 0 49.235n 0 49.265n {vdd} 49.735n {vdd} 49.765n 0 50.735n 0 50.765n {vdd} 51.235n {vdd} 51.265n 0 52.735n 0 52.765n {vdd} 53.735n {vdd} 53.765n 0 54.735n 0 54.765n {vdd} 57.235n {vdd} 57.265n 0 57.735n 0 57.765n {vdd} 58.735n {vdd} 58.765n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 60.735n 0 60.765n {vdd} 61.235n {vdd} 61.265n 0 61.735n 0 61.765n {vdd} 62.235n {vdd} 62.265n 0 63.235n 0 63.265n {vdd} 63.500n {vdd}) r=0
Rlane6 lane6_source lane6 50
Rterm_lane6 lane6 vddt 50
Cpad_lane6 lane6 vss 200f
Vlane7 lane7_source 0 pwl(0.000n 0 2.735n 0 2.765n {vdd} 3.235n {vdd} 3.265n 0 3.735n 0 3.765n {vdd} 4.235n {vdd} 4.265n 0 4.735n 0 4.765n {vdd} 5.735n {vdd} 5.765n 0 6.235n 0 6.265n {vdd} 7.235n {vdd} 7.265n 0 9.735n 0 9.765n {vdd} 12.235n {vdd} 12.265n 0 12.735n 0 12.765n {vdd} 13.735n {vdd} 13.765n 0 14.235n 0 14.265n {vdd} 14.735n {vdd} 14.765n 0 16.735n 0 16.765n {vdd} 17.235n {vdd} 17.265n 0 19.235n 0 19.265n {vdd} 20.235n {vdd} 20.265n 0 20.735n 0 20.765n {vdd} 22.235n {vdd} 22.265n 0 23.735n 0 23.765n {vdd} 24.735n {vdd} 24.765n 0 26.235n 0 26.265n {vdd} 26.735n {vdd} 26.765n 0 27.235n 0 27.265n {vdd} 28.235n {vdd} 28.265n 0 29.235n 0 29.265n {vdd} 29.735n {vdd} 29.765n 0 30.735n 0 30.765n {vdd} 31.235n {vdd} 31.265n 0 31.735n 0 31.765n {vdd} 32.235n {vdd} 32.265n 0 33.235n 0 33.265n {vdd} 34.735n {vdd} 34.765n 0 35.235n 0 35.265n {vdd} 35.735n {vdd} 35.765n 0 36.235n 0 36.265n {vdd} 37.235n {vdd} 37.265n 0 37.735n 0 37.765n {vdd} 39.735n {vdd} 39.765n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 41.735n 0 41.765n {vdd} 43.735n {vdd} 43.765n 0 44.235n 0 44.265n {vdd} 45.235n {vdd} 45.265n 0 46.735n 0 46.765n {vdd} 48.235n {vdd} 48.265n 0 48.735n 0 48.765n {vdd} 49.235n {vdd} 49.265n 0 50.735n 0 50.765n {vdd} 51.735n {vdd} 51.765n 0 52.235n 0 52.265n {vdd} 52.735n {vdd} 52.765n 0 53.735n 0 53.765n {vdd} 54.235n {vdd} 54.265n 0 55.235n 0 55.265n {vdd} 56.735n {vdd} 56.765n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 58.735n 0 58.765n {vdd} 60.235n {vdd} 60.265n 0 60.735n 0 60.765n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.500n 0) r=0
Rlane7 lane7_source lane7 50
Rterm_lane7 lane7 vddt 50
Cpad_lane7 lane7 vss 200f
Vlane8 lane8_source 0 pwl(0.000n {vdd} 0.735n {vdd} 0.765n 0 1.235n 0 1.265n {vdd} 5.235n {vdd} 5.265n 0 5.735n 0 5.765n {vdd} 6.235n {vdd} 6.265n 0 6.735n 0 6.765n {vdd} 7.235n {vdd} 7.265n 0 7.735n 0 7.765n {vdd} 8.735n {vdd} 8.765n 0 12.235n 0 12.265n {vdd} 15.235n {vdd} 15.265n 0 15.735n 0 15.765n {vdd} 16.235n {vdd} 16.265n 0 19.235n 0 19.265n {vdd} 19.735n {vdd} 19.765n 0 22.235n 0 22.265n {vdd} 23.735n {vdd} 23.765n 0 26.235n 0 26.265n {vdd} 27.235n {vdd} 27.265n 0 29.235n 0 29.265n {vdd} 29.735n {vdd} 29.765n 0 30.735n 0 30.765n {vdd} 31.235n {vdd} 31.265n 0 33.235n 0 33.265n {vdd} 33.735n {vdd} 33.765n 0 34.235n 0 34.265n {vdd} 34.735n {vdd} 34.765n 0 36.235n 0 36.265n {vdd} 37.235n {vdd} 37.265n 0 37.735n 0 37.765n {vdd} 38.735n {vdd} 38.765n 0 40.235n 0 40.265n {vdd} 42.235n {vdd} 42.265n 0 43.235n 0 43.265n {vdd} 43.735n {vdd} 43.765n 0 44.235n 0 44.265n {vdd} 45.235n {vdd} 45.265n 0 45.735n 0 45.765n {vdd} 46.235n {vdd} 46.265n 0 47.235n 0 47.265n {vdd} 47.735n {vdd} 47.765n 0 49.235n 0 49.265n {vdd} 49.735n {vdd} 49.765n 0 50.235n 0 50.265n {vdd} 51.735n {vdd} 51.765n 0 52.235n 0 52.265n {vdd} 53.735n {vdd} 53.765n 0 54.235n 0 54.265n {vdd} 55.235n {vdd} 55.265n 0 56.235n 0 56.265n {vdd} 57.735n {vdd} 57.765n 0 58.735n 0 58.765n {vdd} 59.735n {vdd} 59.765n 0 60.735n 0 60.765n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.235n 0 63.265n {vdd} 63.500n {vdd}) r=0
Rlane8 lane8_source lane8 50
Rterm_lane8 lane8 vddt 50
Cpad_lane8 lane8 vss 200f
Vlane9 lane9_source 0 pwl(0.000n {vdd} 0.235n {vdd} 0.265n 0 0.735n 0 0.765n {vdd} 2.235n {vdd} 2.265n 0 2.735n 0 2.765n {vdd} 3.735n {vdd} 3.765n 0 4.735n 0 4.765n {vdd} 5.235n {vdd} 5.265n 0 5.735n 0 5.765n {vdd} 6.735n {vdd} 6.765n 0 7.235n 0 7.265n {vdd} 8.235n {vdd} 8.265n 0 9.235n 0 9.265n {vdd} 10.235n {vdd} 10.265n 0 10.735n 0 10.765n {vdd} 11.235n {vdd} 11.265n 0 11.735n 0 11.765n {vdd} 13.235n {vdd} 13.265n 0 13.735n 0 13.765n {vdd} 14.735n {vdd} 14.765n 0 15.235n 0 15.265n {vdd} 15.735n {vdd} 15.765n 0 16.235n 0 16.265n {vdd} 16.735n {vdd} 16.765n 0 17.235n 0 17.265n {vdd} 19.235n {vdd} 19.265n 0 20.235n 0 20.265n {vdd} 21.235n {vdd} 21.265n 0 21.735n 0 21.765n {vdd} 24.735n {vdd} 24.765n 0 26.235n 0 26.265n {vdd} 26.735n {vdd} 26.765n 0 27.235n 0 27.265n {vdd} 27.735n {vdd} 27.765n 0 28.235n 0 28.265n {vdd} 29.235n {vdd} 29.265n 0 31.735n 0 31.765n {vdd} 32.235n {vdd} 32.265n 0 33.235n 0 33.265n {vdd} 35.735n {vdd} 35.765n 0 36.235n 0 36.265n {vdd} 36.735n {vdd} 36.765n 0 38.735n 0 38.765n {vdd} 39.735n {vdd} 39.765n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 42.735n 0 42.765n {vdd} 44.235n {vdd} 44.265n 0 45.735n 0 45.765n {vdd} 46.235n {vdd} 46.265n 0 46.735n 0 46.765n {vdd} 48.235n {vdd} 48.265n 0 49.735n 0 49.765n {vdd} 50.235n {vdd} 50.265n 0 51.235n 0 51.265n {vdd} 51.735n {vdd} 51.765n 0 52.735n 0 52.765n {vdd} 54.235n {vdd} 54.265n 0 55.235n 0 55.265n {vdd} 55.735n {vdd} 55.765n 0 56.735n 0 56.765n {vdd} 57.735n {vdd} 57.765n 0 58.235n 0 58.265n {vdd} 59.235n {vdd} 59.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 63.500n {vdd}) r=0
Rlane9 lane9_source lane9 50
Rterm_lane9 lane9 vddt 50
Cpad_lane9 lane9 vss 200f
Vlane10 lane10_source 0 pwl(0.000n 0 0.235n 0 0.265n {vdd} 0.735n {vdd} 0.765n 0 1.235n 0 1.265n {vdd} 1.735n {vdd} 1.765n 0 3.235n 0 3.265n {vdd} 6.235n {vdd} 6.265n 0 6.735n 0 6.765n {vdd} 9.235n {vdd} 9.265n 0 10.235n 0 10.265n {vdd} 10.735n {vdd} 10.765n 0 13.235n 0 13.265n {vdd} 14.235n {vdd} 14.265n 0 16.235n 0 16.265n {vdd} 16.735n {vdd} 16.765n 0 17.235n 0 17.265n {vdd} 18.235n {vdd} 18.265n 0 20.235n 0 20.265n {vdd} 20.735n {vdd} 20.765n 0 21.235n 0 21.265n {vdd} 21.735n {vdd} 21.765n 0 23.235n 0 23.265n {vdd} 24.735n {vdd} 24.765n 0 25.235n 0 25.265n {vdd} 25.735n {vdd} 25.765n 0 27.235n 0 27.265n {vdd} 29.235n {vdd} 29.265n 0 30.235n 0 30.265n {vdd} 30.735n {vdd} 30.765n 0 31.735n 0 31.765n {vdd} 33.235n {vdd} 33.265n 0 34.235n 0 34.265n {vdd} 34.735n {vdd} 34.765n 0 36.235n 0 36.265n {vdd} 36.735n {vdd} 36.765n 0 37.235n 0 37.265n {vdd} 38.235n {vdd} 38.265n 0 38.735n 0 38.765n {vdd} 39.235n {vdd} 39.265n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 41.235n 0 41.265n {vdd} 42.235n {vdd} 42.265n 0 43.235n 0 43.265n {vdd} 44.735n {vdd} 44.765n 0 45.235n 0 45.265n {vdd} 46.735n {vdd} 46.765n 0 47.235n 0 47.265n {vdd} 48.735n {vdd} 48.765n 0 49.235n 0 49.265n {vdd} 49.735n {vdd} 49.765n 0 50.235n 0 50.265n {vdd} 50.735n {vdd} 50.765n 0 51.735n 0 51.765n {vdd} 52.735n {vdd} 52.765n 0 53.735n 0 53.765n {vdd} 54.735n {vdd} 54.765n 0 55.735n 0 55.765n {vdd} 58.235n {vdd} 58.265n 0 58.735n 0 58.765n {vdd} 59.235n {vdd} 59.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 60.735n 0 60.765n {vdd} 61.235n {vdd} 61.265n 0 61.735n 0 61.765n {vdd} 62.235n {vdd} 62.265n 0 62.735n 0 62.765n {vdd} 63.235n {vdd} 63.265n 0 63.500n 0) r=0
Rlane10 lane10_source lane10 50
Rterm_lane10 lane10 vddt 50
Cpad_lane10 lane10 vss 200f
Vlane11 lane11_source 0 pwl(0.000n {vdd} 1.235n {vdd} 1.265n 0 2.235n 0 2.265n {vdd} 5.735n {vdd} 5.765n 0 6.235n 0 6.265n {vdd} 6.735n {vdd} 6.765n 0 8.235n 0 8.265n {vdd} 8.735n {vdd} 8.765n 0 9.235n 0 9.265n {vdd} 9.735n {vdd} 9.765n 0 12.735n 0 12.765n {vdd} 14.235n {vdd} 14.265n 0 15.235n 0 15.265n {vdd} 17.235n {vdd} 17.265n 0 19.735n 0 19.765n {vdd} 20.235n {vdd} 20.265n 0 21.235n 0 21.265n {vdd} 21.735n {vdd} 21.765n 0 22.235n 0 22.265n {vdd} 22.735n {vdd} 22.765n 0 24.235n 0 24.265n {vdd} 24.735n {vdd} 24.765n 0 26.735n 0 26.765n {vdd} 27.735n {vdd} 27.765n 0 28.235n 0 28.265n {vdd} 30.235n {vdd} 30.265n 0 31.235n 0 31.265n {vdd} 32.235n {vdd} 32.265n 0 33.735n 0 33.765n {vdd} 34.235n {vdd} 34.265n 0 34.735n 0 34.765n {vdd} 35.735n {vdd} 35.765n 0 37.235n 0 37.265n {vdd} 37.735n {vdd} 37.765n 0 38.235n 0 38.265n {vdd} 38.735n {vdd} 38.765n 0 39.235n 0 39.265n {vdd} 39.735n {vdd} 39.765n 0 40.735n 0 40.765n {vdd} 42.235n {vdd} 42.265n 0 42.735n 0 42.765n {vdd} 43.235n {vdd} 43.265n 0 44.235n 0 44.265n {vdd} 47.235n {vdd} 47.265n 0 47.735n 0 47.765n {vdd} 48.235n {vdd} 48.265n 0 49.235n 0 49.265n {vdd} 50.735n {vdd} 50.765n 0 51.235n 0 51.265n {vdd} 51.735n {vdd} 51.765n 0 54.235n 0 54.265n {vdd} 55.735n {vdd} 55.765n 0 56.235n 0 56.265n {vdd} 56.735n {vdd} 56.765n 0 57.735n 0 57.765n {vdd} 59.235n {vdd} 59.265n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.735n 0 62.765n {vdd} 63.500n {vdd}) r=0
Rlane11 lane11_source lane11 50
Rterm_lane11 lane11 vddt 50
Cpad_lane11 lane11 vss 200f
Vlane12 lane12_source 0 pwl(0.000n {vdd} 0.235n {vdd} 0.265n 0 6.735n 0 6.765n {vdd} 7.735n {vdd} 7.765n 0 13.735n 0 13.765n {vdd} 14.235n {vdd} 14.265n 0 14.735n 0 14.765n {vdd} 15.235n {vdd} 15.265n 0 20.735n 0 20.765n {vdd} 22.735n {vdd} 22.765n 0 27.735n 0 27.765n {vdd} 28.235n {vdd} 28.265n 0 29.735n 0 29.765n {vdd} 30.235n {vdd} 30.265n 0 34.735n 0 34.765n {vdd} 35.735n {vdd} 35.765n 0 36.735n 0 36.765n {vdd} 37.735n {vdd} 37.765n 0 41.735n 0 41.765n {vdd} 42.235n {vdd} 42.265n 0 42.735n 0 42.765n {vdd} 43.235n {vdd} 43.265n 0 43.735n 0 43.765n {vdd} 44.235n {vdd} 44.265n 0 44.735n 0 44.765n {vdd} 45.235n {vdd} 45.265n 0 48.735n 0 48.765n {vdd} 52.735n {vdd} 52.765n 0 55.735n 0 55.765n {vdd} 56.235n {vdd} 56.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 62.735n 0 62.765n {vdd} 63.500n {vdd}) r=0
Rlane12 lane12_source lane12 50
Rterm_lane12 lane12 vddt 50
Cpad_lane12 lane12 vss 200f
Vlane13 lane13_source 0 pwl(0.000n {vdd} 1.235n {vdd} 1.265n 0 1.735n 0 1.765n {vdd} 2.235n {vdd} 2.265n 0 2.735n 0 2.765n {vdd} 4.235n {vdd} 4.265n 0 4.735n 0 4.765n {vdd} 5.735n {vdd} 5.765n 0 6.235n 0 6.265n {vdd} 7.235n {vdd} 7.265n 0 8.235n 0 8.265n {vdd} 10.235n {vdd} 10.265n 0 11.235n 0 11.265n {vdd} 12.235n {vdd} 12.265n 0 12.735n 0 12.765n {vdd} 13.735n {vdd} 13.765n 0 14.235n 0 14.265n {vdd} 14.735n {vdd} 14.765n 0 15.235n 0 15.265n {vdd} 15.735n {vdd} 15.765n 0 17.235n 0 17.265n {vdd} 17.735n {vdd} 17.765n 0 18.235n 0 18.265n {vdd} 18.735n {vdd} 18.765n 0 19.235n 0 19.265n {vdd} 20.235n {vdd} 20.265n 0 20.735n 0 20.765n {vdd} 23.235n {vdd} 23.265n 0 24.235n 0 24.265n {vdd} 26.735n {vdd} 26.765n 0 27.235n 0 27.265n {vdd} 28.235n {vdd} 28.265n 0 30.235n 0 30.265n {vdd} 30.735n {vdd} 30.765n 0 31.235n 0 31.265n {vdd} 31.735n {vdd} 31.765n 0 33.735n 0 33.765n {vdd} 34.735n {vdd} 34.765n 0 35.235n 0 35.265n {vdd} 35.735n {vdd} 35.765n 0 37.235n 0 37.265n {vdd} 39.235n {vdd} 39.265n 0 40.735n 0 40.765n {vdd} 41.235n {vdd} 41.265n 0 41.735n 0 41.765n {vdd} 43.235n {vdd} 43.265n 0 44.235n 0 44.265n {vdd} 44.735n {vdd} 44.765n 0 46.235n 0 46.265n {vdd} 46.735n {vdd} 46.765n 0 47.735n 0 47.765n {vdd} 49.235n {vdd} 49.265n 0 50.235n 0 50.265n {vdd} 50.735n {vdd} 50.765n 0 51.235n 0 51.265n {vdd} 52.235n {vdd} 52.265n 0 53.235n 0 53.265n {vdd} 54.235n {vdd} 54.265n 0 54.735n 0 54.765n {vdd} 55.235n {vdd} 55.265n 0 56.235n 0 56.265n {vdd} 56.735n {vdd} 56.765n 0 57.235n 0 57.265n {vdd} 58.735n {vdd} 58.765n 0 59.235n 0 59.265n {vdd} 59.735n {vdd} 59.765n 0 60.235n 0 60.265n {vdd} 60.735n {vdd} 60.765n 0 61.235n 0 61.265n {vdd} 62.735n {vdd} 62.765n 0 63.235n 0 63.265n {vdd} 63.500n {vdd}) r=0
Rlane13 lane13_source lane13 50
Rterm_lane13 lane13 vddt 50
Cpad_lane13 lane13 vss 200f
Vlane14 lane14_source 0 pwl(0.000n 0 1.735n 0 1.765n {vdd} 4.735n {vdd} 4.765n 0 5.235n 0 5.265n {vdd} 6.235n {vdd} 6.265n 0 6.735n 0 6.765n {vdd} 7.235n {vdd} 7.265n 0 8.735n 0 8.765n {vdd} 9.235n {vdd} 9.265n 0 11.735n 0 11.765n {vdd} 12.735n {vdd} 12.765n 0 13.235n 0 13.265n {vdd} 14.735n {vdd} 14.765n 0 15.735n 0 15.765n {vdd} 16.735n {vdd} 16.765n 0 18.735n 0 18.765n {vdd} 19.235n {vdd} 19.265n 0 19.735n 0 19.765n {vdd} 20.735n {vdd} 20.765n 0 21.735n 0 21.765n {vdd} 22.235n {vdd} 22.265n 0 22.735n 0 22.765n {vdd} 23.235n {vdd} 23.265n 0 23.735n 0 23.765n {vdd} 24.235n {vdd} 24.265n 0 25.735n 0 25.765n {vdd} 27.235n {vdd} 27.265n 0 27.735n 0 27.765n {vdd} 28.235n {vdd} 28.265n 0 28.735n 0 28.765n {vdd} 31.735n {vdd} 31.765n 0 32.735n 0 32.765n {vdd} 33.235n {vdd} 33.265n 0 34.235n 0 34.265n {vdd} 36.235n {vdd} 36.265n 0 38.735n 0 38.765n {vdd} 39.235n {vdd} 39.265n 0 39.735n 0 39.765n {vdd} 40.735n {vdd} 40.765n 0 41.235n 0 41.265n {vdd} 41.735n {vdd} 41.765n 0 43.235n 0 43.265n {vdd} 43.735n {vdd} 43.765n 0 45.735n 0 45.765n {vdd} 47.235n {vdd} 47.265n 0 47.735n 0 47.765n {vdd} 49.235n {vdd} 49.265n 0 50.235n 0 50.265n {vdd} 51.235n {vdd} 51.265n 0 52.735n 0 52.765n {vdd} 53.235n {vdd} 53.265n 0 54.235n 0 54.265n {vdd} 55.235n {vdd} 55.265n 0 56.235n 0 56.265n {vdd} 56.735n {vdd} 56.765n 0 57.235n 0 57.265n {vdd} 57.735n {vdd} 57.765n 0 58.235n 0 58.265n {vdd} 58.735n {vdd} 58.765n 0 59.735n 0 59.765n {vdd} 60.735n {vdd} 60.765n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.235n 0 62.265n {vdd} 62.735n {vdd} 62.765n 0 63.500n 0) r=0
Rlane14 lane14_source lane14 50
Rterm_lane14 lane14 vddt 50
Cpad_lane14 lane14 vss 200f
Vlane15 lane15_source 0 pwl(0.000n {vdd} 0.235n {vdd} 0.265n 0 0.735n 0 0.765n {vdd} 2.235n {vdd} 2.265n 0 2.735n 0 2.765n {vdd} 3.735n {vdd} 3.765n 0 4.735n 0 4.765n {vdd} 5.235n {vdd} 5.265n 0 5.735n 0 5.765n {vdd} 6.235n {vdd} 6.265n 0 7.235n 0 7.265n {vdd} 8.235n {vdd} 8.265n 0 9.235n 0 9.265n {vdd} 10.235n {vdd} 10.265n 0 10.735n 0 10.765n {vdd} 11.235n {vdd} 11.265n 0 11.735n 0 11.765n {vdd} 13.735n {vdd} 13.765n 0 14.235n 0 14.265n {vdd} 14.735n {vdd} 14.765n 0 15.235n 0 15.265n {vdd} 15.735n {vdd} 15.765n 0 16.235n 0 16.265n {vdd} 16.735n {vdd} 16.765n 0 17.235n 0 17.265n {vdd} 19.235n {vdd} 19.265n 0 20.735n 0 20.765n {vdd} 24.735n {vdd} 24.765n 0 26.235n 0 26.265n {vdd} 26.735n {vdd} 26.765n 0 27.735n 0 27.765n {vdd} 28.235n {vdd} 28.265n 0 31.735n 0 31.765n {vdd} 32.235n {vdd} 32.265n 0 33.235n 0 33.265n {vdd} 34.235n {vdd} 34.265n 0 34.735n 0 34.765n {vdd} 35.735n {vdd} 35.765n 0 38.735n 0 38.765n {vdd} 39.735n {vdd} 39.765n 0 40.235n 0 40.265n {vdd} 40.735n {vdd} 40.765n 0 41.235n 0 41.265n {vdd} 42.235n {vdd} 42.265n 0 42.735n 0 42.765n {vdd} 43.235n {vdd} 43.265n 0 45.735n 0 45.765n {vdd} 46.235n {vdd} 46.265n 0 46.735n 0 46.765n {vdd} 48.735n {vdd} 48.765n 0 49.235n 0 49.265n {vdd} 50.735n {vdd} 50.765n 0 52.735n 0 52.765n {vdd} 54.235n {vdd} 54.265n 0 55.735n 0 55.765n {vdd} 56.735n {vdd} 56.765n 0 57.735n 0 57.765n {vdd} 58.235n {vdd} 58.265n 0 59.735n 0 59.765n {vdd} 60.235n {vdd} 60.265n 0 61.235n 0 61.265n {vdd} 61.735n {vdd} 61.765n 0 62.735n 0 62.765n {vdd} 63.500n {vdd}) r=0
Rlane15 lane15_source lane15 50
Rterm_lane15 lane15 vddt 50
Cpad_lane15 lane15 vss 200f

* Receive with the lane's front end: terminations, references, bias, the clock receiver into its
* first delay stage, and the equaliser at code 8 into the slicers' load
Xterm_data pad_data vddt vss rx_term
Xterm_clock pad_clk vddt vss rx_term
Xvref pad_clk vref vref_eq vddt vss rx_vref
Ibias mirror 0 50u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xiref iref mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xbias iref hi iref_eq iref_clk vdd vss rx_bias
Xclkrx pad_clk vref hi ck vdd vss rx_clkrx
Xstage ck ck_line lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd vss rx_dly_stage
Xeq pad_data vref_eq lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi iref_eq outp outn vdd vddt vss rx_eq
Xload outp outn vdd vss eq_load

* Start both references near the clock's mean, which they reach within 40 ns
.ic v(vref)={0.75*vdd} v(xvref.mid1)={0.75*vdd} v(xvref.mid2)={0.75*vdd}
+ v(vref_eq)={0.75*vdd} v(xvref.eq_mid1)={0.75*vdd} v(xvref.eq_mid2)={0.75*vdd}

.control
set num_threads=1
tran 5p 150n 0 20p
linearize

* Refuse a missing reference
let found = 0
if length(v(vref)) > 100
  if length(v(vref_eq)) = length(v(vref))
    if length(v(vddt)) = length(v(vref))
      let found = 1
    end
  end
end
if found = 0
  echo vref_data: a reference or the rail is missing
  quit 1
end

* Refuse a run that stops before the 200 bits after 50 ns
let stop = time[length(time) - 1]
if stop lt 149.999n
  echo vref_data: the run stops before its 200 bits are read
  quit 1
end

* Read both references over those 200 bits
let window = (time ge 50n) * (time le 150n)
let clock_ref = v(vref)
let eq_ref = v(vref_eq)
let rail = v(vddt)
let beside_rail = v(vref) - 0.5 * v(vddt)
let eq_beside_rail = v(vref_eq) - 0.5 * v(vddt)
let vref_pp_mv = 1e3 * (vecmax(clock_ref * window - 10 * (1 - window)) - vecmin(clock_ref * window + 10 * (1 - window)))
let vref_eq_pp_mv = 1e3 * (vecmax(eq_ref * window - 10 * (1 - window)) - vecmin(eq_ref * window + 10 * (1 - window)))
let vddt_pp_mv = 1e3 * (vecmax(rail * window - 10 * (1 - window)) - vecmin(rail * window + 10 * (1 - window)))
let vref_beside_rail_pp_mv = 1e3 * (vecmax(beside_rail * window - 10 * (1 - window)) - vecmin(beside_rail * window + 10 * (1 - window)))
let vref_eq_beside_rail_pp_mv = 1e3 * (vecmax(eq_beside_rail * window - 10 * (1 - window)) - vecmin(eq_beside_rail * window + 10 * (1 - window)))
print vref_pp_mv vref_eq_pp_mv vddt_pp_mv vref_beside_rail_pp_mv vref_eq_beside_rail_pp_mv
.endc

.end
