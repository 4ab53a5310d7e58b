# Sink unsettled at the first decision

The calibration's first decision (trim bit 4) falls on the nominal balance, so it needs the sink settled to within 1/8 of a trim step (0.5 nA) when the first sense phase opens. In CI's dac run of the signed-off design at slow_cold, the net tap current at trim 16 was still about 3.5 nA just before that phase, and the residual bench's mean at tap 16 over 20 seeds was −1.78 nA at slow_cold, −1.33 nA at tt and −0.31 nA at fast_hot.

## Where the time went

A probe copy of the startup bench (`signoff sim build/explore/explore.toml probe --corner slow_cold --out build/explore/r1`) added an ammeter in P2's output, wired the sink's dump port to the core's dump follower, saved the sink gate, the cascode bias and the net tap current (vmeter2), and ran to 160 us. The VDD ramp ends at 10 us.

| Part | At slow_cold |
|---|---|
| Sink cascode bias (ib_nm) | 0.953 V at 5 us, within 1 mV of its final value |
| Switch rail | within 1 mV of 2.699 V by 12 us |
| V-to-I loop, follower and P1 | X at 1.239 V at 15 us and 1.300 V at 20 us, P1 within 0.5% at 22.5 us |
| P2 | follows P1 within 1 nA from 20 us |
| Slew of the sink gate | 15.5 mV/us on P2's 459 nA (about 30 pF) from 15 us to 52 us, 0.61 V |
| Settling after the slew | about 3.5 us time constant, down to 3.1 nA at 75 us |
| Slow tail | 2.0 nA at 80 us, 1.2 nA at 90 us, 0.57 nA at 100 us, last outside 0.5 nA at 101.5 us |

The slow tail is not the gate's own settling. From 75 to 90 us the gate moves by only 0.2 mV, and its capacitance accounts for at most 1.1 nA of the 3.1 nA. A copy of the probe on the schematic nmirror (`signoff sim build/explore/explore.toml probe_sch --corner slow_cold --schematic --out build/explore/r3`) shows the cause in the idle trim legs. While the gate slews, the inner nodes of the series stacks (the centring leg's eight units and the 1/4 and 1/2 legs) rise with it to about 0.33 V. Once the gate reaches its level, each stack pulls its nodes down to a few tens of millivolts with its own few nanoamps (the centring leg's top inner node was still at 0.34 V at 60 us and reached 0.05 V near 100 us). Their gate charge changes as they fall, and that current comes out of P2's current into the gate, so N0 and the sink run short of P2. With the dump port on VSW, as the startup bench had it, the last exit from the 0.5 nA band came at 113.5 us instead of 101.5 us (probe_vsw, run r2).

Both parts scale with the time the gate reaches its level. Neither the cascode bias, the V-to-I converter nor the dump follower is late.

## Fix

A new leaf block, `circuits/sink_start.spice`, sits on the sink gate in the core. A 2/8 um NMOS on the gate senses 1/32 of the sink current, a PMOS mirror copies eight times that onto a decision node, and two 1/32 um NMOS in series on the sink's cascode bias pull the node down with about 62 nA. While the sink carries less than about half of its final current, the node is low and a 0.5/10 um PMOS from VSW charges the gate with about 3 uA. Above that level the node sits at VSW and the boost passes about 1 pA at fast_hot. The boost stops at about half the sink's final current, so once P2's current is there the sink settles on P2 alone. The block draws about 80 nA from VSW and needs no logic signal.

| Attempt | Settled within 0.5 nA (slow_cold) | Run |
|---|---|---|
| Signed-off design, dump port on the follower | 101.5 us | probe, r1 |
| Sense device one 8/32 unit, 2/8 and 16/8 mirror, boost 0.5/10 | 39.3 us, but the mirror reacted late and the gate overshot its level by 90 mV | probe_fix, r4 |
| Sense device 2/8, 1/2 and 8/2 mirror, boost 0.5/10 (kept) | 54.4 us, overshoot 22 mV | probe_fix, r5 |
| The same with a 1/10 boost | 51.8 us, overshoot 69 mV before the converter starts | probe_fix, r8 |

The probe runs come from `signoff sim build/explore/explore.toml NAME --corner slow_cold --out build/explore/RUN`. The kept version settles at 47.4 us at fast_hot (run r6). What is left is the stacks' tail after the gate reaches its level, about 1.3 nA at its peak, decaying with a time constant of about 12 us.

The startup bench now prints sink_settle_us, the last exit of the net tap current from 0.5 nA around its final value, counted from the start of the VDD ramp. It reads 50.2 us at tt, 55.8 us at slow_cold and 47.8 us at fast_hot (`signoff sim signoff/tintap.toml startup --corner tt,slow_cold,fast_hot -j 2 --out build/startup_fix1`), against 74.5 us, where the first sense phase opens at the earliest. VDD enters its range at 7.5 us at the earliest (3.6 V), RESET_N may be released 50 us later, and the 18th rising clock edge after the release, which opens the sense phase, comes 17 us after it when the release falls just ahead of an edge. The residual bench at slow_cold over 20 seeds now has a mean of +0.22, +0.15 and +0.14 nA at taps 0, 16 and 31 (`signoff sim signoff/tintap.toml residual --corner slow_cold --samples 20 -j 3 --out build/residual_slow`).
