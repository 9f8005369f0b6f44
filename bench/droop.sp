Transmit bank rail droop

.include bench/package.spice

* board supply into the bank's package rails
vboard board_vdd 0 {vdd}
xpackage_vdd board_vdd vdd_die pkg_rail
xpackage_vss 0 vss_die pkg_rail

* receive termination rail, held by the bench
vterm vddt 0 {vdd}

* enable and forwarded clock sources, 30 ps edges and 100 ohm a lane
ven en_source 0 {vdd}
ren en_source en 6.25
vck1g ck1g_source 0 pwl(0 0 0.03n {vdd} 0.5n {vdd} 0.53n 0 1n 0) r=0 td=0.985n
rck1g ck1g_source ck1g 6.25
vck1gb ck1gb_source 0 pwl(0 {vdd} 0.03n 0 0.5n 0 0.53n {vdd} 1n {vdd}) r=0 td=0.985n
rck1gb ck1gb_source ck1gb 6.25

* data in phase on every lane: a step, 00111 twelve times, 0000111 nine times and one PRBS7 period
vdata data_source 0 pwl(
+ 0 {vdd} 10.085n {vdd} 10.115n 0 31.085n 0 31.115n {vdd} 32.585n {vdd} 32.615n 0
+ 33.585n 0 33.615n {vdd} 35.085n {vdd} 35.115n 0 36.085n 0 36.115n {vdd} 37.585n {vdd} 37.615n 0
+ 38.585n 0 38.615n {vdd} 40.085n {vdd} 40.115n 0 41.085n 0 41.115n {vdd} 42.585n {vdd} 42.615n 0
+ 43.585n 0 43.615n {vdd} 45.085n {vdd} 45.115n 0 46.085n 0 46.115n {vdd} 47.585n {vdd} 47.615n 0
+ 48.585n 0 48.615n {vdd} 50.085n {vdd} 50.115n 0 51.085n 0 51.115n {vdd} 52.585n {vdd} 52.615n 0
+ 53.585n 0 53.615n {vdd} 55.085n {vdd} 55.115n 0 56.085n 0 56.115n {vdd} 57.585n {vdd} 57.615n 0
+ 58.585n 0 58.615n {vdd} 60.085n {vdd} 60.115n 0 62.085n 0 62.115n {vdd} 63.585n {vdd} 63.615n 0
+ 65.585n 0 65.615n {vdd} 67.085n {vdd} 67.115n 0 69.085n 0 69.115n {vdd} 70.585n {vdd} 70.615n 0
+ 72.585n 0 72.615n {vdd} 74.085n {vdd} 74.115n 0 76.085n 0 76.115n {vdd} 77.585n {vdd} 77.615n 0
+ 79.585n 0 79.615n {vdd} 81.085n {vdd} 81.115n 0 83.085n 0 83.115n {vdd} 84.585n {vdd} 84.615n 0
+ 86.585n 0 86.615n {vdd} 88.085n {vdd} 88.115n 0 90.085n 0 90.115n {vdd} 91.585n {vdd} 91.615n 0
+ 94.585n 0 94.615n {vdd} 95.085n {vdd} 95.115n 0 97.585n 0 97.615n {vdd} 98.585n {vdd} 98.615n 0
+ 100.585n 0 100.615n {vdd} 101.085n {vdd} 101.115n 0 101.585n 0 101.615n {vdd}
+ 102.085n {vdd} 102.115n 0 103.585n 0 103.615n {vdd} 105.585n {vdd} 105.615n 0
+ 106.585n 0 106.615n {vdd} 107.085n {vdd} 107.115n 0 108.585n 0 108.615n {vdd}
+ 109.085n {vdd} 109.115n 0 109.585n 0 109.615n {vdd} 110.585n {vdd} 110.615n 0
+ 111.585n 0 111.615n {vdd} 113.085n {vdd} 113.115n 0 113.585n 0 113.615n {vdd}
+ 114.085n {vdd} 114.115n 0 114.585n 0 114.615n {vdd} 115.085n {vdd} 115.115n 0
+ 116.085n 0 116.115n {vdd} 118.585n {vdd} 118.615n 0 119.085n 0 119.115n {vdd}
+ 119.585n {vdd} 119.615n 0 121.585n 0 121.615n {vdd} 123.085n {vdd} 123.115n 0
+ 124.585n 0 124.615n {vdd} 125.085n {vdd} 125.115n 0 126.085n 0 126.115n {vdd}
+ 126.585n {vdd} 126.615n 0 127.585n 0 127.615n {vdd} 128.585n {vdd} 128.615n 0
+ 129.085n 0 129.115n {vdd} 130.085n {vdd} 130.115n 0 130.585n 0 130.615n {vdd}
+ 131.085n {vdd} 131.115n 0 131.585n 0 131.615n {vdd} 132.585n {vdd} 132.615n 0
+ 133.085n 0 133.115n {vdd} 135.085n {vdd} 135.115n 0 135.585n 0 135.615n {vdd}
+ 136.585n {vdd} 136.615n 0 138.085n 0 138.115n {vdd} 139.085n {vdd} 139.115n 0
+ 139.585n 0 139.615n {vdd} 140.085n {vdd} 140.115n 0 141.085n 0 141.115n {vdd}
+ 141.585n {vdd} 141.615n 0 142.085n 0 142.115n {vdd} 143.585n {vdd} 143.615n 0
+ 144.085n 0 144.115n {vdd} 145.585n {vdd} 145.615n 0 146.585n 0 146.615n {vdd}
+ 147.585n {vdd} 147.615n 0 148.585n 0 148.615n {vdd} 149.085n {vdd} 149.115n 0
+ 149.585n 0 149.615n {vdd} 150.085n {vdd} 150.115n 0 150.585n 0 150.615n {vdd}
+ 151.085n {vdd} 151.115n 0 151.585n 0 151.615n {vdd})
rdata data_source data 6.25

* the 16 lanes switch in phase, so one instance with m=16 stands for each block of the bank
* ngspice replaces the m of a device inside such an instance, so these cells must hold none of their own
xclock_mux vdd_die vss_die ck1g ck1gb clock vdd_die vss_die tx_mux2 m=16
xclock_driver clock en pad_clk vdd_die vss_die tx_sst m=16
xdata_driver data en pad_data vdd_die vss_die tx_sst m=16
xdecap vdd_die vss_die decap m=16

* 16 pads, each 200 fF and 50 ohm to vddt
cpad_data pad_data 0 3.2p
rterm_data pad_data vddt 3.125
cpad_clk pad_clk 0 3.2p
rterm_clk pad_clk vddt 3.125

.tran 5p 156.0n 0 10p

.control
set num_threads=1
run

.include bench/droop_measure.inc

* stop here, so batch mode does not run the transient again
quit
.endc

.end
