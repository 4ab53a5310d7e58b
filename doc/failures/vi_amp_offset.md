# V-to-I amplifier offset too large

The first vi_amp had an offset of 3.0 mV at 1 sigma (0.9% of span at 3 sigma), because its undegenerated current sinks and loads turned their mismatch into input offset.

rppd degeneration (0.2 V on the sinks, 0.1 V on the loads) and larger devices brought it to 0.83 mV at 1 sigma over 40 scratch seeds at tt, and the phase margin fell from 80 to 84 degrees to 66 to 76 degrees. That scratch figure gave 2.5 mV at 3 sigma, above the 2 mV (0.2% of span) of the boundary DNL budget.

The vi_offset bench now measures the offset as X against VREFP in an operating point with the real replica, follower, pmirror, interpolator and trimmed sink, fed from the bias block and the switch rail through the level shifters. Over 20 seeds at tt (`signoff sim extra/tintap_extra.toml vi_offset --corner tt --samples 20 -j 2`) it reads:

| Figure | Value |
|---|---|
| Mean | −0.21 mV |
| Sigma | 0.51 mV |
| 3 sigma | 1.54 mV |
| Mean plus 3 sigma, magnitude | 1.75 mV |
| Largest seed | 1.35 mV |

That run simulated every block as its schematic, before the configuration took the drawn replica, mirrors and interpolator. With the drawn cells the bench's operating point had not finished after several minutes, so it needs a lighter start (nodesets on the extracted nets, or `--schematic`). The budget of 2 mV at 3 sigma is met on this run. With 20 seeds the sigma itself is known only to about ±25%, and the earlier 0.83 mV from 40 scratch seeds lies above that range, so a longer run should settle it. No design change was made.

## Larger input pair and sink degeneration

With the drawn cells in the whole-circuit configuration, the vi_offset bench (power-up in transient, X − VREFP averaged from 50 to 60 us) read 0.65 mV at 1 sigma and a mean of 0.06 mV over 60 seeds at tt. That is 1.96 mV at 3 sigma and 2.02 mV with the mean added, against the 2 mV of the boundary DNL budget. By Pelgrom's law the 20/8 input pair alone gave about 0.50 mV at 1 sigma (0.36 mV for each device), the 8/16 sinks behind 200 kohm about 0.27 mV, and the loads about 0.2 mV, so the pair came first.

| Attempt | Change | Sigma | Mean | 3 sigma plus mean, magnitude | Phase margin at fast_hot | Run folders |
|---|---|---|---|---|---|---|
| Before | 20/8 pair, 200 kohm under the sinks | 0.65 mV | 0.06 mV | 2.02 mV | 65.5° | build/vi_amp/loop_base |
| 1 | 40/16 pair (640 um², same W/L), 400 kohm under the sinks with the sink diode moved to match, nmos bias at 1 uA, 8/16 load cascodes, start-up clamp on the output | 0.372 mV | 0.012 mV | 1.13 mV | 69.0° | build/vi_amp/offset_v3, loop_v3 |
| 2 | Attempt 1 with the nmos bias and load cascodes as before | 0.364 mV | 0.026 mV | 1.12 mV | 59.0° | build/vi_amp/offset_v4, loop_final |
| 3 | Attempt 2 with 8/16 load cascodes and the cascode bias resistor at 100 kohm | 0.367 mV | 0.019 mV | 1.12 mV | 64.0° | build/vi_amp/offset_v6, loop_v6all |

The offsets come from `signoff sim extra/tintap_extra.toml vi_offset --corner tt --samples 60 -j 2 --out RUN_FOLDER`, and the phase margins from `signoff sim signoff/tintap.toml vi_loop --corner tt,slow_cold,fast_hot -j 2 --out RUN_FOLDER`. Attempt 1 met the budget with margin, but its load cascodes left about 0.1 V less output headroom at slow_cold with VDD = 2.7 V, and its nmos bias cost 0.5 uA for no gain in start-up time. Without them (attempt 2), the larger pair loads the tail and folding nodes, and the phase margin at fast_hot fell to 59.0 degrees. Attempt 3 keeps the 8/16 load cascodes, which raise the pole at the load nodes, and lowers the cascode bias resistor so that the load keeps its headroom: at slow_cold with VDD = 2.7 V, load2 sits at 2.354 V against 2.356 V before, with the amplifier output at 1.960 V. Its phase margin is 64.0 degrees at fast_hot, 67.7 at tt and 70.7 at slow_cold, with no added current. Attempt 3 is the design. Its 60 seeds span −0.69 to 0.94 mV. That is 1.10 mV at 3 sigma and 1.12 mV with the mean added, 0.88 mV under the 2 mV budget.

## Supply current

The architecture gives vi_amp 3 uA from VDD (architecture, "Blocks" table). The design above drew 3.53 uA at tt and 3.3 V, measured with a 0 V ammeter on its VDD pin in an operating point with the bias block, replica, pmirror, interpolator and trimmed sink (3.47 uA at slow_cold, 3.57 uA at fast_hot). In that bench the bias source's 10 Mohm shunt leaves about 0.93 uA in the reference diode at tt, so the design count with a full 1 uA is 3.75 uA: reference 1, tail 1, loads 2 × 0.5, nmos bias 0.5 and the clamp's gate follower 0.25.

You can't reach 3 uA with the tail and the loads as they were, because those and the reference alone take 3 uA. So every attempt cuts the loads to 0.25 uA (the sinks carry the 0.5 uA tail share plus 0.25 uA) and runs the clamp's gate follower at about 60 nA from an undegenerated 0.5/40 PMOS. The tail stays at 1 uA, which keeps the input pair's gm and so the offset.

| Attempt | Change | VDD current | Offset, 3 sigma plus mean | Phase margin, worst | Start-up from zero | Run folders |
|---|---|---|---|---|---|---|
| Before | — | 3.47 to 3.57 uA | 1.12 mV | 64.0° | 6.2 to 8.4 us | build/vi_current/base_current |
| 1 | Loads 0.25 uA (400 kohm), sinks 8/16 at 0.75 uA over 533 kohm, nmos bias 0.375 uA, clamp follower 0.5/16 | 2.73 to 2.79 uA | 0.985 mV (sigma 0.322 mV, mean 0.018 mV) | 64.2° | 9.6 to 13.5 us | current_v1, offset_v1, loop_v1, loop_v1_supply, step_v1 |
| 2 | Attempt 1 with 200 kohm under the loads, sinks 6/16, sink diode 3/16 | — | — | — | 8.9 to 12.6 us | step_v2, ammeter_v2 |
| 3 | Attempt 2 with sinks 6/8 and sink diode 3/8 | — | — | — | 7.3 to 10.6 us | step_v3 |
| 4 | Attempt 3 with the nmos bias back at 0.5 uA (diode 4/8 over 800 kohm) and the clamp follower 0.5/64 | — | 1.70 mV systematic at fast_hot, 3.6 V | — | 6.0 to 8.1 us | step_v4, ammeter_op_v4 |
| 5 | Attempt 4 with the clamp follower 0.5/24 | 2.83 to 2.90 uA | 1.18 mV (sigma 0.389 mV, mean 0.012 mV) | 66.5° | 6.2 to 9.3 us | current_v5, offset_v5, loop_v5, step_v5, ammeter_op_v5 |

The commands, with the run folders under build/vi_current:

- VDD current: `signoff sim build/vi_current/probe.toml probe_current --corner tt,slow_cold,fast_hot --at vdd=3.3,2.7,3.6 -j 2 --out build/vi_current/RUN` (the design before without `--at`, attempt 1 at 2.7 and 3.6 V only);
- start-up from a zero state: `signoff sim build/vi_current/probe.toml probe_step --corner tt,slow_cold,fast_hot --at vdd=2.7,3.6 -j 2 --out build/vi_current/RUN`, the time at which X comes within 5 mV of VREFP after every source steps to its full value;
- branch currents during start-up and the clamp's current in the working state: the `probe_ammeter_step` and `probe_ammeter_op` benches of the same configuration, which copy the amplifier core with 0 V ammeters in each branch;
- offset: `signoff sim extra/tintap_extra.toml vi_offset --corner tt --samples 60 -j 2 --out build/vi_current/RUN`;
- phase margin: `signoff sim signoff/tintap.toml vi_loop --corner tt,slow_cold,fast_hot --at vdd=3.3,2.7,3.6 -j 2 --out build/vi_current/RUN`.

Attempt 1 met the current, the offset and the phase margin, but started up in up to 13.5 us. The ammeter probe (attempt 2, tt at 2.7 V) shows why. The sink gate charges from the nmos bias current into the gate area of the sinks and their diode, so at 5 us the sinks carry only 563 of their 750 nA. The output then slews with what the sink on the mirror side sends through the load mirror: 0.50 uA at 5 us and 0.32 uA at 8 us, against 0.79 uA before. Shorter sinks (attempt 3) halve the gate area, and the nmos bias back at 0.5 uA (attempt 4) charges it faster. A clamp gate higher by about 0.25 V (attempt 4) lifts the output further before the amplifier takes over, but the clamp then passes 9.0 nA at fast_hot and 3.6 V, which moves X by 1.70 mV (1.8 nA and 0.34 mV at 2.7 V). In attempt 5 the gate sits 0.47 to 0.51 V above the output, and the clamp passes at most 6 pA (fast_hot) with X within 0.03 mV of VREFP at every corner and supply.

Attempt 5 is the design. Its headroom at slow_cold and 2.7 V: the load cascode has 0.32 V from load2 to the output and the load 0.37 V from its source to load2, against 0.39 V and 0.24 V before, and the sinks keep 0.21 V from drain to source (0.24 V before) over their 0.4 V of degeneration. The largest gate voltage is the clamp's gate against its body at VSS, at most 2.45 V (slow_cold, 3.6 V), inside the 3.3 V rating. The sinks are shorter (6/8), but their 0.4 V of degeneration still sets their mismatch.

Against the design before, attempt 5 draws 0.63 to 0.68 uA less at 3.3 V, its offset is 0.06 mV worse (1.18 mV against 1.12 mV, under the 1.6 mV it must hold), its worst phase margin is 2.5 degrees better (66.5° at fast_hot and 3.6 V; 66.6° at fast_hot and 2.7 V, 69.5° at slow_cold and 3.6 V), and from a zero state it starts up in 6.2 to 9.3 us, 0.9 us slower at slow_cold (9.3 us against 8.4 us). The startup bench at tt (`signoff sim signoff/tintap.toml startup --corner tt -j 2`, build/vi_current/startup_check) reads 14.45 us at 3.3 V, 15.52 us at 2.7 V and 14.04 us at 3.6 V, against 14.7, 15.7 and 14.3 us before (limit 50 us). The residual bench at tt with two seeds (`signoff sim signoff/tintap.toml residual --corner tt --samples 2 -j 2`, build/vi_current/residual_check) reads −2.97 to −1.67 nA and a boundary DNL of −0.036 to 0.023 LSB, and −2.08 to −1.90 nA at 2.7 V, at 3.6 V and with VREFP 40 us late.

The 2.83 to 2.90 uA hold with the bench's bias source, whose 10 Mohm shunt leaves about 0.93 uA in the reference diode at tt. With that shunt removed (`signoff sim build/vi_current/probe.toml probe_current_ideal --corner tt,slow_cold,fast_hot -j 2`, build/vi_current/current_v5_ideal) the block draws 3.10 uA at tt (3.08 uA at slow_cold, 3.11 uA at fast_hot), over the budget. By count that is reference 1, tail 1, loads 0.5, nmos bias 0.5 and clamp follower about 0.06 uA. The nmos bias at 0.375 uA (attempts 1 to 3) keeps the count at 2.94 uA, but the sinks' gate then starts too slowly; a faster start at that current needs a start-up kick on the sink gate, which is not tried yet.
