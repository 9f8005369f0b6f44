Larger units lose the clock at the slow corner
==============================================

The deskew line spans 614 ps at the fast corner with 1.8 um units, short of
the 800 ps target. The range at fast grows with the area of the unit (2.1 um
units give 838 ps), but at the slow corner every unit adds 2.5 times as much
delay, and each inverter of ``rx_dly_stage`` carries eight units at code 128.
Above about code 110 the loaded nodes no longer settle within the 500 ps half
period at slow, so rise and fall part and then pulses are lost. Another
switch does not help. A wider one lets the node settle a little further but still
leaves the duty error far above 10 ps, and a narrower one loses the clock
sooner.

.. list-table:: Bench ``deskew`` at slow, schematic
   :header-rows: 1

   * - Unit, switch
     - Largest step
     - Largest duty error
   * - 1.8 um, 0.3 um
     - 13.7 ps
     - 6.2 ps
   * - 1.9 um, 0.3 um
     - 16.0 ps
     - 17.8 ps (code 128)
   * - 1.95 um, 0.3 um
     - 18.0 ps
     - 34.0 ps (code 128)
   * - 2.0 um, 0.3 um
     - 22.7 ps
     - 90.8 ps (code 128)
   * - 2.05 um, 0.3 um
     - clock lost at code 124
     -
   * - 2.05 um, 0.6 um
     - 21.3 ps
     - 105.1 ps (code 128)
   * - 2.05 um, 0.15 um
     - clock lost at code 120
     -
   * - 2.1 um, 0.3 um
     - clock lost at code 117
     -

The units therefore stay at 1.8 um with a 0.3 um switch, and the range at fast
stays at 614 ps. The 800 ps target cannot be met by the size of the unit or
its switch alone.

A stage of four inverters with four units each halves the load on every node.
With 2.1 um units it kept the clock at slow, with a range of 2008 ps and a
largest step of 18.8 ps, and spanned 789 ps at fast. The code-0 delay nearly
doubles (1577 ps at slow, 824 ps at fast), and the one-unit ripple between
rising and falling nodes reached 11.1 ps at code 15 at slow. Such a stage
also doubles the delay of every unloaded ``rx_dly_stage`` that stands in for
the phase detector's clock inverters, so ``deskew_qd`` and ``rx_lane`` must
take that delay from a cell of its own before the stage is changed, and the
lane codes must be swept again.

PMOS gate units, built and kept out of the lane
-----------------------------------------------

A third line, ``rx_dsk``, used a PMOS gate capacitor (0.41 um by 1.5 um) as
its unit, with its gate on the line's node, source and drain on its code bit
and its well on ``vdd``. With the bit high the channel forms while the node is
low, and with the bit low it cannot form, so no switch is needed. The gate
capacitance falls at ss with the thicker oxide, so a unit's delay is 1.65
times larger at slow than at fast, where a cmim unit's is 2.5 times larger.
Every bit loaded both inverters of its stage, and the inverters were widened
to 5.2 um (pmos) and 3.0 um (nmos).

.. list-table:: Bench ``deskew`` with ``rx_dsk``, schematic
   :header-rows: 1

   * - Corner
     - Code 0 and 128
     - Range
     - Largest step
     - Largest duty error
   * - fast
     - 631 and 1447 ps
     - 815 ps
     - 7.2 ps
     - 8.1 ps
   * - typical
     - 869 and 1903 ps
     - 1033 ps
     - 9.1 ps
     - 6.2 ps
   * - slow
     - 1238 and 2583 ps
     - 1346 ps
     - 11.1 ps
     - 5.9 ps

The line meets the range and step targets, but it does not close the logic
bench. The code-0 delay is 190 ps longer at fast, because units that are off
still load their nodes, and the line's drift from -20 to 105 C at ff and
1.26 V grows from 59 to 136 ps at code 128. On the fast tables every lane now
trains, but case ``temperature`` still counts 2486 word errors in the ramp
from -20 to 105 C. On the typical and slow tables, whose ``dsk`` delays were
estimated from static codes rather than characterised, three new misses
appeared and were not traced. A code bit also carries its units' channel
current on every clock edge, so a line of these units needs bit drivers of
its own (note deskew-mos-units). The lane keeps the cmim line, and
``logic_failures`` stays open after three attempts (unit size, switch size,
PMOS gate units).
