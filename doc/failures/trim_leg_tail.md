# Trim legs left a slow residual tail

The first nmirror gated each trim leg and the centring leg with one series switch in the drain. While a leg was off, its stack of 8/32 units pulled its inner nodes to VSS. Each time the leg was switched on, the stack had to recharge those nodes from its own current of a few nanoamps, so the sink current overshot and then crept back over some 20 us. In a scratch residual run at the typical corner, on the schematic, the residual read 4.6 nA at tap 0 seven microseconds after calibration, against 1.9 nA once settled, and the first SAR decision saw 1.6 nA of a start-up tail that settled to 0.3 nA.

Each leg now has a second switch that steers its current to VSW while it is off, so the stack always conducts and only the leg's top node moves when the code changes. After the change the residual at tap 0 is within 0.1 nA of its final value 7 us after CAL_DONE, and the first decision sees 0.3 nA (scratch residual probe at the typical corner, schematic, holding tap 0 to 230 us).

## Dump node at VSW

The steering switches kept the stacks biased, but the dump port was tied to VSW, so each idle leg's drain sat near 2.6 V. On the extracted core the tail was larger than the scratch run above had shown. A probe copy of the residual bench at tt, nominal, holding tap 0 until 165.5 us, read −1.93 nA once settled and +0.30 nA in the bench's own window (6.6 to 7.6 us after CAL_DONE), and came within 0.2 nA of its final value only 17.1 us after CAL_DONE (`signoff sim build/trim/probe.toml residual_probe_base --corner tt --out build/trim/probe_base`). With tap 16 held through the end of calibration, so that no tap changes, it took 16.9 us. The probe's node voltages give the cause. When the centring leg is switched in, its drain falls from VSW onto the summing node, which jumps to 0.58 V for about 0.5 us. The drawn cell couples the summing node to the mirror gate (79 fF extracted, besides the units' own overlap), so the gate steps up by 3.5 mV and then recovers through N0 with a time constant of about 5 us. The calibration saw the same tail. Over the last 4 us of each 8 us sense phase the sense current moved by 0.4, 1.8, 2.1, 4.9 and 1.1 nA in the five steps, and the third decision read −12.6 nA where the run with the follower below reads a flat −15.4 nA. Every decision of that run still went the right way.

The dump port now takes its own node, held by an NMOS source follower whose gate is the sink's cascode bias. Its W/L of 5/2 gives the output cascode's 12.5 nA/um at the 4 idle units near the balance, so the node sits at the summing node's voltage. A DC sweep of the extracted sink at tt, with the centring leg off and the output at 0.3 V, puts it 4 mV below the summing node at trim 0, 17 to 19 mV above at trims 15 and 16, and 83 mV above at trim 30. With every leg on the node floats up to about 0.72 V on leakage, but nothing is steered from it then, so it has no bleed. The results at tt, nominal, with tap 0 held as before, were these.

| Attempt | Tap 0 reading | Final | Within 0.2 nA after CAL_DONE | Held tap 16 | Run |
|---|---|---|---|---|---|
| Dump port on VSW | +0.30 nA | −1.93 nA | 17.1 us | 16.9 us | probe_base, hold |
| Follower 5/2 | −1.51 nA | −1.94 nA | 8.6 us | 6.9 us | diag, hold |
| Follower 10/2, node about 20 mV higher | −1.50 nA | −1.94 nA | 8.6 us | – | attempts |
| Follower 5/2 with 1 pF on the cascode bias | −1.51 nA | −1.94 nA | 8.6 us | – | attempts |

The rows come from `signoff sim build/trim/probe.toml NAME --corner tt --out build/trim/RUN`, with the probe benches residual_probe_base, residual_probe_fix, residual_hold_base, residual_hold_fix, residual_probe_wide and residual_probe_cbias. With the follower, the mirror gate is back within about 20 uV of its final value 0.5 us after CAL_DONE, and the sense current moves by at most 0.37 nA over the last 4 us of a sense phase (0.27 nA or less after the first step), so the decisions now see a settled current.

The aim of 0.2 nA within 1 us of CAL_DONE is not met, and the follower is kept at 5/2, since the two other attempts changed nothing. What is left does not come from the trim legs. The selects take CODE one clock after CAL_DONE, so the step from tap 16 to tap 0 comes 1 us after CAL_DONE. The sink output then falls by 0.5 V, and the drawn cell couples that net to the mirror gate by 21 fF, so the gate steps down by 0.5 mV and recovers with a time constant of about 2.4 us (1.9 nA off at 4 us). The same tail follows the later steps to taps 16 and 31, which are still about 1 nA from settled when they are read (−3.03 nA at tap 16 against −2.02 nA with tap 16 held). With no tap change, the rest is the switch rail. VSW steps up by 125 mV at CAL_DONE and settles in about 2 us, and the tgates on IB and CT couple that into the sense path. A probe that kept the comparator biased after calibration (residual_enable_fix, run diag) gave a 100 mV step and settled within 0.2 nA 3.4 us after CAL_DONE.

With the follower in the core, the residual bench at tt over its 20 mismatch seeds read −1.98 to +1.39 nA at tap 0, −3.48 to −0.02 nA at tap 16 and −3.77 to −0.39 nA at tap 31, at trim codes 15 and 16 (`signoff sim signoff/tintap.toml residual --corner tt -j 2 --out build/trim/residual_check`). Nominal runs at tt, slow_cold and fast_hot with VDD at 2.7 V and 3.6 V and with VREFP 40 us late read −3.65 to −1.03 nA, all at trim 16 (`signoff sim signoff/tintap.toml residual --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/trim/residual_corners`). The stress bench ties the sink's dump port to VSW itself, so it does not see the follower, and it read 3.042 V at fast_hot as before. A probe copy with the follower (stress_probe, run stress_probe) gave the dump switches at most 2.53 V at tt and 2.51 V at fast_hot, against 2.90 and 2.91 V with the dump on VSW, and the follower at most 0.60 V from gate to source and 2.83 V from gate to drain.

The dac bench at tt met every row with the follower in the core (boundary DNL −0.007 to 0.025 LSB, calibration 77.69 cycles, settling 1.78 us, 39.38 uA; `signoff sim signoff/tintap.toml dac --corner tt --out build/trim/dac_check`). The startup bench, which also ties the dump port to VSW, read 18.06 us, and a probe copy with the follower read the same.

## What is left after the follower

The legs' own tail is gone with the follower, and the calibration's decisions see a settled current. The aim of 1 us after CAL_DONE could not be met by the sink, because the selects move to the user's code one clock after CAL_DONE and each tap step starts the second tail described above. That tail starts near 10 nA (1.9 nA is left 4 us after the step to tap 0 at tt) and decays with a time constant of about 2.4 us. Through the coarse string's impedance of at most 16 kohm at the middle tap it moves VOUT by about 0.16 LSB at the step and by less than 0.02 LSB 5 us later, well inside the 0.5 LSB settling of the specification, and the dac bench's settling figure already includes it. The residual bench now reads each tap 9.75 us after its select changes, where the current is within 0.2 nA of settled (see "Residual read before it settled"), and the item is closed.
