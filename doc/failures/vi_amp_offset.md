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
