Reference peak to peak on a rail and ripple of known size

* Rail at 1.2 V with 4 mV peak to peak at 200 MHz
Vrail vddt 0 sin(1.2 2m 200meg)

* Clock reference at half the rail, 1 mV of 1 GHz ripple in phase with the rail's peaks,
* and a start that must fall outside the window
Vripple ripple 0 pulse(-0.5m 0.5m 0 10p 10p 0.49n 1n)
Bref vref 0 v = 0.9 + 0.5 * (v(vddt) - 1.2) + v(ripple) + 20m * exp(-time / 4n)

* Equaliser reference at half the rail alone
Beq vref_eq 0 v = 0.9 + 0.5 * (v(vddt) - 1.2)
