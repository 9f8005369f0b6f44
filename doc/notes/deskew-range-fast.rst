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
