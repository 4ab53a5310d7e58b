# V-to-I loop caught in an unsettled operating point

At tt with VDD = 3.6 V, and on some mismatch seeds at tt, the residual bench's operating point settled with X at 0.84 V instead of 1.3 V (`signoff sim signoff/tintap.toml residual --corner tt --samples 2`, runs tt_vdd_3.6 and tt_sample_2). In that state the input pair of vi_amp steers its whole tail into one folding branch (fold2 at 0.50 V, fold1 at 0.26 V), the amplifier output stalls near 1.4 V, and the follower carries 0.27 uA. The interpolator current is then about half its value and the trim no longer moves the residual, so the comparator decided every trial against the walk.

The transient benches never reach this state: startup, dac and late_reference ramp the supply or the reference from zero and settle at X = 1.3 V. The residual bench gives `.nodeset` values on X, the amplifier output, its tail and folding nodes, the follower and the sink diode, so that every operating point starts in the working state.

## What the state is

It is not a DC state. It is the last point of ngspice's transient operating point, taken before the loop has finished starting up.

You can see this in a probe deck that solves a plain operating point (no nodesets, no ramp) of vi_amp with the replica, the pmirror, the interpolator and the trimmed sink, as the V-to-I offset bench wires them, with 0 V ammeters in a copy of the amplifier core. Over 20 seeds at tt at VDD = 3.3 V, 4 seeds settled with X 526 to 589 mV below VREFP. In every one of them the log shows that dynamic gmin stepping, true gmin stepping and source stepping all failed ("singular matrix" at a floating node of the extracted mirrors or the replica) and that the transient operating point finished. The 16 seeds that gmin stepping solved all sat at X = VREFP. ngspice runs that transient for 10 us by default, with every source at its full value from the start, and keeps its last point as the operating point.

Node voltages and branch currents of one such seed against a seed in the working state (tt, VDD = 3.3 V, run folder build/vi_amp/probe3):

| Node or branch | Snapshot (seed 15) | Working state (seed 1) |
|---|---|---|
| X | 0.735 V | 1.300 V |
| Amplifier output (follower gate) | 1.269 V | 1.848 V |
| Tail | 1.532 V | 2.043 V |
| fold1 / fold2 | 0.245 / 0.494 V | 0.422 / 0.426 V |
| Mirror gate | 0.261 V | 2.114 V |
| load1 | 3.097 V | 2.973 V |
| sink1 / sink2 | 0.160 / 0.184 V | 0.190 / 0.191 V |
| Tail current, into fold2 / fold1 | 924 nA, 886 / 1 nA | 948 nA, 475 / 473 nA |
| Sink ns1 / ns2 | 798 / 921 nA | 957 / 960 nA |
| Cascode nc1 / nc2 | 797 / 36 nA | 484 / 485 nA |
| Load cascode pc1 / pc2 | 793 / 794 nA | 484 / 485 nA |

With X far below VREFP, pin1 takes the whole tail into fold2, so nc2 is almost off (36 nA) and fold2 rises to 0.49 V. On the other side, nc1 must pass all of ns1's current through the mirror. The mirror gate falls to 0.26 V, and nc1 (16 mV across it), ns1 (85 mV) and pl1 (44 mV) all leave saturation. pc1, whose gate is held at the ib node, then sets the branch current at 0.79 uA. The amplifier output gets 794 nA from pc2 and loses 36 nA into nc2, so 758 nA charges the 5 pF compensation capacitor and the output rises at 0.15 V/us. Nothing in that state holds it.

A transient of the same step (every source at its full value from a zero state) shows the whole start-up. The sink gate needs about 2 to 3 us to charge, and the output then slews from 0 V to 1.85 V at about 0.15 V/us. X is 0.72 V at 10 us and reaches VREFP − 5 mV at 14.5 us at tt and at 16.2 us at slow_cold (run folder build/vi_amp/probe5). Given 40 us instead of 10 us (`optran 1 1 1 100n 40u 0` ahead of `op`), the transient operating point brings every one of the same 20 seeds to X = VREFP, within −1.52 to 1.48 mV (build/vi_amp/probe4).

So the loop has one DC state. A plain operating point lands in the snapshot whenever Newton's homotopies fail and the loop needs more than the 10 us transient to start up.

## Attempts

| Attempt | Change | Figure | Command, run folder |
|---|---|---|---|
| 1 | None, plain operating point of the probe deck | 4 of 20 seeds at tt in the snapshot (X 526 to 589 mV low). tt, slow_cold and fast_hot at 2.7 and 3.6 V converged by gmin stepping at X = VREFP | `signoff sim build/vi_amp/probe.toml probe_op --corner tt --samples 20 -j 2`, build/vi_amp/probe2; `--corner slow_cold,fast_hot --at vdd=2.7,3.6`, build/vi_amp/probe1 |
| 2 | Start-up clamp on the amplifier output, input pair 40/16, sinks with 400 kohm | From a zero state, X within 5 mV of VREFP at 6.1 to 8.5 us (tt, slow_cold, fast_hot at 2.7 and 3.6 V) | `signoff sim build/vi_amp/probe.toml probe_step --corner tt,slow_cold,fast_hot --at vdd=2.7,3.6 -j 2`, build/vi_amp/probe6 |
| 3 | Attempt 2 with the nmos bias at 1 uA and load cascodes 8/16 | 6.0 to 8.7 us, no gain. 20 of 20 seeds at tt in the working state (offset −0.66 to 1.37 mV). The 3 seeds solved by the transient operating point had X within 1.4 mV of VREFP, but their interpolator current read 473 nA instead of 500 nA, because the pmirror and interpolator had not settled | probe_step as above, build/vi_amp/probe8; probe_op, build/vi_amp/probe10 |
| 4 | Attempt 2 with load cascodes 8/16 and the cascode bias resistor at 100 kohm, for phase margin (see "V-to-I amplifier offset too large") | 6.2 to 8.4 us. tt, slow_cold and fast_hot at 2.7 and 3.6 V solved by gmin stepping with X within 0.05 mV of VREFP. 20 of 20 seeds at tt in the working state, 19 by gmin stepping (−0.69 to 0.68 mV) and 1 by the transient operating point (1.98 mV, interpolator current 476 nA) | probe_step, build/vi_amp/probe16; `signoff sim build/vi_amp/probe.toml probe_op --corner tt,slow_cold,fast_hot --at vdd=2.7,3.6 -j 2`, build/vi_amp/probe17; `--corner tt --samples 20 -j 2`, build/vi_amp/probe18 |

The nmos bias of attempt 3 cost 0.5 uA for no gain in start-up time, so the design is attempt 4.

## The clamp

An NMOS from VDD to the amplifier output has its gate at VREFP plus one PMOS source-gate voltage (a PMOS follower whose gate is VREFP and which draws no current from it). From zero it lifts the output to about 1.3 V within 2 us. In the working state its gate is 0.43 to 0.50 V above the output and its source sits 1.7 to 2.0 V above its body, so it is below threshold. It passes 4 pA at fast_hot and less than 5 fA at tt and slow_cold (ammeter copy of the core, build/vi_amp/probe12). That current flows into the amplifier output, not into X. The follower that sets the clamp's gate drew 0.25 uA from VDD, the clamp's whole cost, and now draws about 60 nA ("Supply current" in "V-to-I amplifier offset too large").

## Where it stands

The loop has one DC state. With the clamp it starts up in 6.2 to 8.4 us from a zero state (6.2 to 9.3 us since the supply current was cut), where it took 14.5 to 16.2 us before. A plain operating point now lands X near VREFP at every corner and supply and on all 20 seeds. Where gmin stepping fails, though, the result is still a 10 us snapshot. X is then close to VREFP, but other nodes (the pmirror, the interpolator current) may not have settled. For a reliable operating point, a bench needs nodesets or a longer transient operating point (`optran 1 1 1 100n 40u 0`), or the homotopies must succeed on the extracted cells.

After the last change, the whole-circuit benches at tt read as follows (`signoff sim signoff/tintap.toml BENCH --corner tt`, run folders build/vi_amp/startup_check, residual_check, residual_seeds and dac_check).

| Bench | Result |
|---|---|
| startup | 14.7 us at 3.3 V, 15.7 us at 2.7 V, 14.3 us at 3.6 V (limit 50 us) |
| residual, 2 seeds (`--samples 2`) | −2.89 to 2.79 nA, boundary DNL −0.04 to 0.08 LSB |
| residual at 2.7 V, 3.6 V and with VREFP 40 us late | −3.16 to 0.20 nA |
| dac | endpoint error −0.046 to 0.016 LSB, boundary DNL −0.007 to 0.025 LSB, 77.66 cycles, settling 1.76 us, 39.61 uA |

## How the benches take an operating point

No bench now keeps the 10 us snapshot as its starting point. The core, model core, model buffer and noise decks turn the transient operating point off (`optran 1 1 1 0 0 0`), so a failed operating point stops the run with an error. The V-to-I loop bench and the residual walk give nodesets, and the walk checks X against VREFP at its DC point and at the start of each transient. Every other bench ramps its supplies from zero in a transient. The loop's one DC state is therefore closed as a finding of vi_amp.
