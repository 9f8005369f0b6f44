Clock receiver duty measurement on a clock of known high time

.param vdd=1.2 high=520p

* Pad as the channel leaves it, and a stand-in output clock 285 ps behind its mid level
Vdd vdd 0 {vdd}
Vpad pad 0 pulse({0.625*vdd} {0.875*vdd} 0.2n 250p 250p 250p 1n)
Vck ck 0 pulse(0 {vdd} 0.6n 20p 20p {high-20p} 1n)

.control
set num_threads=1
tran 2p 24n 0 4p
.include bench/clkrx_duty.inc
.endc

.end
