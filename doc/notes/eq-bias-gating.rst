Enable switch in the reference input ran out of overdrive
=========================================================

``rx_eq`` opened its reference current in idle with an NMOS switch in series
with the ``iref`` pin, ahead of the mirror's diode. The switch's source sat at
the diode voltage, so at ss and -20 C its gate had little overdrive left and
the pin rose to 1.081 V, 59 mV from the supply. A PMOS mirror feeding the pin,
in place of the bench's ideal current, then lost compliance and the tail
current fell by 9%.

The reference is now gated at its source, in a new cell ``rx_bias``. The
lane's ``iref`` enters an NMOS diode whose source switch returns to ``vss``, so
the switch has the full supply as its gate drive. Every mirror output has a
matched source switch, and PMOS mirrors source 50 uA into the equaliser
(``iref_eq``) and 20 uA into the clock receiver (``iref_clk``). In idle the
PMOS gates are pulled to ``vdd`` and both outputs are pulled to ``vss``. The
equaliser keeps only its own diode on ``iref`` and has no ``en`` pin.

Every bench now feeds ``iref`` from a PMOS mirror (4u/1u from the supply) into
``rx_bias``, and so does the lane bench.
