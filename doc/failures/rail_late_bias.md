# Switch rail follows VDD while IBIAS is absent

The error amplifier's tail was the bias block's 1 uA sink alone, so until IBIAS flowed, nothing drove the pass gate, leakage held it about 1 V below VDD, and VSW followed VDD. In a scratch bench where IBIAS arrives 30 us after a 10 us ramp to 3.6 V, VSW sat at 3.60 V until IBIAS arrived at tt, slow_cold and fast_hot, and it was back at its target 11 to 17 us later, after falling through the divider. The rail before this design reached 3.37 V in the same scratch case at fast_hot.

A diode-connected PMOS of 0.5/20 um from VDD to the pass gate, which would turn the pass device off without bias, still let VSW reach 3.37 V at fast_hot, cut the DC loop gain to 23 dB just above dropout and the margin at 3.6 V to 59 degrees, so it was not kept.

The tail now has a current that exists without IBIAS. The bias block's rail sink is halved to 0.5 uA, and five rppd units of 250 kohm from the tail to ground carry about 0.37 uA more, set by the tail voltage, which VREFP sets. Without IBIAS the amplifier therefore still runs on the resistor current and holds VSW at its target. With IBIAS the tail is a little below its former 1 uA, and the loop's crossover falls slightly.

| Figure | Corner | Before | After |
|---|---|---|---|
| Highest VSW, IBIAS 30 us late | tt | 3.598 V | 2.861 V |
| | slow_cold | 3.598 V | 2.860 V |
| | fast_hot | 3.597 V | 2.861 V |
| Rail current from VDD with IBIAS, VDD = 3.6 V | tt | 1.98 uA | 1.89 uA |
| | slow_cold | 1.88 uA | 1.71 uA |
| | fast_hot | 2.10 uA | 2.10 uA |
| rail_loop phase margin, lowest to highest | tt | 74.3 to 80.0 degrees | 79.6 to 86.3 degrees |
| | slow_cold | 74.2 to 84.3 degrees | 79.9 to 89.2 degrees |
| | fast_hot | 75.6 to 76.2 degrees | 80.5 to 84.1 degrees |
| Highest VSW, VREFP 30 us late | tt, slow_cold, fast_hot | 2.860 to 2.861 V | 2.860 to 2.861 V |

The late-input cases and the rail current come from scratch benches of the switch rail with two level shifters and tgates and the rest of the rail load lumped, run at tt, slow_cold and fast_hot with the rail on its own ammeter. The margins after the change come from `signoff sim signoff/tintap.toml rail_loop --corner tt,slow_cold,fast_hot -j 2`, and those before from a scratch copy of that bench with the former rail and bias cells. The crossings were not rerun after the change.
