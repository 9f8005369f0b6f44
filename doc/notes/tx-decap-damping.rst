Damping resistor of the decoupling cell
=======================================

With 3 ohm behind each lane's 200 pF, the ``droop`` bench (16 data and 16 forwarded
clock drivers in phase through the package, schematic) gave 57 mV at slow and 68 mV and
72 mV at typical and fast. The series resistor also sets the rail impedance above the
package resonance, where the clock drivers and the pre-driver edges draw most of their
current. At 2 ohm, the low end of the damping range, the droop is 43, 52 and 58 mV at
slow, typical and fast. At 1.5 ohm the 0000111 pattern, close to the resonance, grew
again, so 2 ohm was kept.
