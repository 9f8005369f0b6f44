SST driver impedance and launched step

* supplies
vsup vdd 0 {vdd}
vterm vddt 0 {vdd}

* enable and data sources, 100 ohm and 30 ps edges
ven en_source 0 {vdd}
ren en_source en 100
vone one_source 0 {vdd}
rone one_source one 100
vzero zero_source 0 0
rzero zero_source zero 100
vdata data_source 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
rdata data_source data 100
voff off_source 0 0
roff off_source off 100

* pull-up and pull-down with the pad held at half the supply
xpullup one en pad_up vdd 0 tx_sst
vforce_up pad_up 0 {vdd/2}
xpulldown zero en pad_down vdd 0 tx_sst
vforce_down pad_down 0 {vdd/2}

* launch into the pad load and a 50 ohm termination
xlaunch data en pad vdd 0 tx_sst
cpad pad 0 200f
rterm pad vddt 50

* disabled driver sending 0, which must leave its pad at 1
xdisabled zero off pad_off vdd 0 tx_sst
cpad_off pad_off 0 200f
rterm_off pad_off vddt 50

.tran 2p 3n

* impedance at half the supply
.meas tran pullup_current find i(vforce_up) at=0.9n
.meas tran pulldown_current find i(vforce_down) at=0.9n
.meas tran pullup_ohm param='vdd/2/pullup_current'
.meas tran pulldown_ohm param='-vdd/2/pulldown_current'

* share of each slice's drop across its rppd
.meas tran pullup_slice find v(xpullup.slice0) at=0.9n
.meas tran pulldown_slice find v(xpulldown.slice0) at=0.9n
.meas tran pullup_rppd_pct param='(pullup_slice-vdd/2)/(vdd/2)*100'
.meas tran pulldown_rppd_pct param='(vdd/2-pulldown_slice)/(vdd/2)*100'

* pad of the disabled driver below vddt
.meas tran pad_off_level find v(pad_off) at=2.8n
.meas tran disabled_drop_mv param='(vdd-pad_off_level)*1000'

* launched 1-to-0 step
.meas tran pad_high find v(pad) at=0.95n
.meas tran pad_low find v(pad) at=2.8n
.meas tran launch_mv param='(pad_high-pad_low)*1000'

.control
set num_threads=1
.endc

.end
