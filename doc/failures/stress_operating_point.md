# Stress bench operating point through the transient fallback

The stress bench started from a full-supply operating point, which converged at tt only through ngspice's transient fallback, and at one crossing of process and temperature at 2.7 V it stopped with "timestep too small" at a comparator load node.

The bench now ramps VDD from zero over 10 us, so the operating point is taken with every HV device off, and the ramp itself is the power-up case. A first version fed the sink's input from an ideal 0.5 uA source, which drove that node to 10.4 V while VDD was still at zero; a PMOS mirror from VDD now feeds it. No run at tt, slow_cold, fast_hot or the six crossings falls back to a transient operating point or stops on a time step; some take ngspice's dynamic gmin stepping, which completes.
