# Switch rail overshoots during a fast supply ramp

During a 10 us VDD ramp to 3.6 V at fast_hot, VSW followed VDD up to 3.59 V and stayed above 3.3 V for about 5.6 us. The error amplifier had only 1 uA to lift the pass gate through the 4.8 pF Miller capacitor once VDD passed the target, and a gate that tracks a 0.36 V/us ramp through 4.8 pF needs 1.7 uA even before it catches up. A gate clamp and halved capacitors were tried first and reverted: the clamp cut the DC loop gain from 81 to 51 dB and still left 3.3 us above the limit, and half the capacitance left 5 us.

The rail now regulates to 2.2 × VREFP = 2.86 V, and its compensation capacitor goes from VSW to the source of an NMOS cascode in the amplifier's output branch instead of to the pass gate. That node does not move with VDD, so the pass gate carries only a few tens of fF and follows the ramp. A follower from a divider tap holds the gate just above the cascode in dropout (see the note on the rail's dropout slew), which still left VSW 70 to 80 mV above its target during the ramp. A 1 pF capacitor from VSW to the amplifier input then let the amplifier see a fast VSW rise at once, and a weaker start-up device lowers the pass gate slowly when VREFP arrives late. In the stress bench VSW now stays below its target during the ramp at every corner (rail_ramp_max_v in `signoff sim signoff/tintap.toml stress --corner tt,slow_cold,fast_hot` and at the six crossings). In a scratch bench where VREFP arrives 30 us after a ramp to 3.6 V, VSW rises to its target in about 8 us without passing it.
