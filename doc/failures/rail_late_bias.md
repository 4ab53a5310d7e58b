# Switch rail follows VDD while IBIAS is absent (open)

The error amplifier's tail is the bias block's 1 uA sink, so until IBIAS flows, nothing drives the pass gate, leakage holds it about 1 V below VDD, and VSW follows VDD. In a scratch bench where IBIAS arrives 30 us after a 10 us ramp to 3.6 V, VSW sits at 3.60 V until IBIAS arrives at tt, slow_cold and fast_hot, and it is back at its target 11 to 17 us later, after falling through the divider. The rail before this design reached 3.37 V in the same scratch case at fast_hot.

A diode-connected PMOS of 0.5/20 um from VDD to the pass gate, which would turn the pass device off without bias, still let VSW reach 3.37 V at fast_hot, cut the DC loop gain to 23 dB just above dropout and the margin at 3.6 V to 59 degrees, so it was not kept. A fix needs a current that exists without IBIAS, for example a start-up or no-bias detector in the bias block that holds the pass gate at VDD until the tail current flows.
