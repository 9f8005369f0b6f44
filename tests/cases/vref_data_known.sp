Reference peak to peak on a rail and ripple of known size

* Swing the rail by 4 mV peak to peak at 200 MHz
Vrail vddt 0 sin(1.2 2m 200meg)

* Put the clock reference at half the rail with 1 mV of 1 GHz ripple, high at the
* rail's peaks and low at its troughs, and a start that the window must leave out
Vripple ripple 0 pulse(-0.5m 0.5m 0 10p 10p 0.49n 1n)
Bref vref 0 v = 0.9 + 0.5 * (v(vddt) - 1.2) + v(ripple) + 20m * exp(-time / 4n)

* Hold the equaliser reference at half the rail alone
Beq vref_eq 0 v = 0.9 + 0.5 * (v(vddt) - 1.2)
