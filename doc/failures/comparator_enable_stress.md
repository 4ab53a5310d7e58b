# Gate-drain overstress in the comparator bias enable

With an NMOS bias enable, the PMOS bias diode node floats up to VDD when the comparator is off, so the NMOS with its gate at 0 V saw 3.6 V from gate to drain at fast_hot.

The enable is now a PMOS alone, gated by the complement at VSW level, whose source-gate voltage stays below 0.5 V in the off state.
