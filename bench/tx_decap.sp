Damped decoupling impedance

* bias through a choke, test current at the supply pin
vbias bias 0 {vdd}
lbias bias vdd 1
itest 0 vdd dc 0 ac 1
xdecap vdd 0 decap

.ac dec 20 1meg 3g

.control
set num_threads=1
run

* impedance seen from the supply, in ohm per ampere of test current
let resistance = real(v(vdd))
let reactance = imag(v(vdd))
meas ac plate_reactance find reactance at=10meg
let decap_pf = -1/(2*pi*10e6*plate_reactance)*1e12
meas ac decap_esr_ohm find resistance at=400meg
meas ac decap_esr_1g_ohm find resistance at=1g
print decap_pf

* stop here, so batch mode does not run the sweep again
quit
.endc

.end
