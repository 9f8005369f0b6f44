OTTRA termination rail impedance, the bank's decoupling against the package

.include bench/package.spice

* Feed vddt through the bank's package path with every lane's decoupling
Vboard vddt_board 0 {vdd}
Vvss vss 0 0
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

* Load the rail with the eighteen terminations, each into its driver's 50 ohm
Xterm0 pad0 vddt vss rx_term
Rsource0 pad0 vss 50
Xterm1 pad1 vddt vss rx_term
Rsource1 pad1 vss 50
Xterm2 pad2 vddt vss rx_term
Rsource2 pad2 vss 50
Xterm3 pad3 vddt vss rx_term
Rsource3 pad3 vss 50
Xterm4 pad4 vddt vss rx_term
Rsource4 pad4 vss 50
Xterm5 pad5 vddt vss rx_term
Rsource5 pad5 vss 50
Xterm6 pad6 vddt vss rx_term
Rsource6 pad6 vss 50
Xterm7 pad7 vddt vss rx_term
Rsource7 pad7 vss 50
Xterm8 pad8 vddt vss rx_term
Rsource8 pad8 vss 50
Xterm9 pad9 vddt vss rx_term
Rsource9 pad9 vss 50
Xterm10 pad10 vddt vss rx_term
Rsource10 pad10 vss 50
Xterm11 pad11 vddt vss rx_term
Rsource11 pad11 vss 50
Xterm12 pad12 vddt vss rx_term
Rsource12 pad12 vss 50
Xterm13 pad13 vddt vss rx_term
Rsource13 pad13 vss 50
Xterm14 pad14 vddt vss rx_term
Rsource14 pad14 vss 50
Xterm15 pad15 vddt vss rx_term
Rsource15 pad15 vss 50
Xterm16 pad16 vddt vss rx_term
Rsource16 pad16 vss 50
Xterm17 pad17 vddt vss rx_term
Rsource17 pad17 vss 50

* Drive a test current into the die's rail
Itest vss vddt dc 0 ac 1

* Measure one decoupling unit on its own through a choke
Vunit unit_bias 0 {vdd}
Lunit unit_bias unit 1
Iunit vss unit dc 0 ac 1
Xunit unit vss rx_decap

.ac dec 50 1meg 3g

.control
set num_threads=1
run

* Read the bank's impedance, in ohm per ampere of test current
let rail_response = v(vddt)
.include bench/vddt_rail_measure.inc

* Read the unit's capacitance and series resistance
let unit_resistance = real(v(unit))
let unit_reactance = imag(v(unit))
meas ac unit_reactance_10m find unit_reactance at=10meg
meas ac rx_decap_esr_ohm find unit_resistance at=400meg
let rx_decap_pf = -1 / (2 * pi * 10e6 * unit_reactance_10m) * 1e12
print vddt_rail_peak_mohm vddt_rail_peak_mhz vddt_rail_1g_mohm rx_decap_pf

quit
.endc

.end
