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
