# DC-walk residual bench failed in CI

The residual bench that walks the SAR from one DC point at trim code 16 and decides only the trials near the balance in transient ran in CI of commit 32f41c5 and failed the residual row on 3 of 62 runs. At fast_hot sample 16 its DC point read 67.7 nA, so the walk predicted every trial far from the balance, kept every bit without a transient decision and read −91.8 nA; the sf crossing showed the same at 168.8 nA. At tt sample 1 the DC point was right, but the transient's own operating point started with X at 0.91 V, in the second state of vi_amp, and the residual read 509.8 nA. It also took 218 s a seed under full load, against the 95 s the CI budget allows.

CI runs the full transient calibration bench of the first landing again, which ramps the supply from zero and needs no operating point. The walk is kept as residual_walk in `extra/tintap_extra.toml`. Before it returns it needs a check of its DC point against the plausible pre-trim spread, a full transient walk where the point fails that check, and a check of X at the start of each transient.

## Attempts to make the walk reliable

Each attempt ran the walk or a copy of its DC part (`build/exp/walkdc`, the deck's operating point at code 16 and nothing else) on 2026-12-25.

| Attempt | Change | Result |
|---|---|---|
| 1 | The X nodeset at 1.295 V instead of 1.3 V (DC part, fast_hot, 16 seeds) | Sample 16 read 67.7 nA again, with X 1.7 mV above VREFP, so the nodeset does not set the wrong point. The other 15 seeds read −3.0 to 2.7 nA. |
| 2 | abstol from 1e-13 down to 1e-16 (DC part, same 16 seeds) | Sample 16 read −1.6 nA and the other seeds did not change. The wrong point was a false convergence. A comparison of the two operating points showed the extracted pmirror's source nodes 8 mV low and its floating resistor-body nets at 15 mV instead of 0 V. With 1 Tohm to ground from rshunt, an abstol of 1e-13 A leaves such a net free by up to 0.1 V. |
| 3 | abstol 1e-16 in the whole walk, with a check of X and of the untrimmed residual at the DC point and of X at the start of each transient (walk, tt, 2 seeds) | Both DC points passed, but both transients' own operating points started in the second state of vi_amp, with X 389 and 463 mV below VREFP. The new check stopped both runs. |
| 4 | abstol 1e-16 for the DC point only, 1e-13 for the transients (walk, tt, 2 seeds) | Sample 2 passed: trim code 16, and −0.64, −0.98 and −3.08 nA at taps 0, 16 and 31, in 163 s. Sample 1's transient started in the second state again (X 389 mV below VREFP), as it did in CI, and the check stopped it. |
| 5 | Attempt 4, each later tap held 11 us, on the circuit with the comparator's auto-zeroed gain stage, the V-to-I start-up clamp and the sink's dump follower (walk, tt, slow_cold and fast_hot, 20 seeds each, commit 8525f5c, whose vi_amp still drew 3.75 uA) | 53 of 60 runs read −3.4 to 3.3 nA at trim codes 15 and 16, and no transient started away from X. Seven did not. tt samples 5 and 6 took a DC point near 283 nA with X at VREFP. Sample 6 found code 15 (0.5 nA) through the transient fallback, while sample 5 disagreed with its plan on every trial and stopped at code 17 (−14 nA). fast_hot sample 2 took a DC point of 20.2 nA, inside the check, and ended at code 19 (−12.0 to −12.8 nA). tt samples 12 and 14 ended at code 17 (−6.4 to −7.1 nA), tt sample 13 read 59.6 nA at tap 16, and fast_hot sample 3 ended at code 14 (2.6 to 7.8 nA). A run took 239 s on average and up to 778 s, with 5 at once. |

The deck keeps attempt 5. Its DC point cannot be trusted on the extracted core even at abstol 1e-16, and a walk that starts each transient from such a point decides some trials on an unsettled circuit. The full transient bench, which powers up from zero and runs the logic, read −3.0 to 1.3 nA at trim codes 15 and 16 over 20 seeds at tt in the CI run of commit 1880d9e, in 108 s a run on average over its 63 runs. The walk therefore stays out of CI, and the pending list keeps it as out of reach. It would need its own power-up before the walk, which is the full bench again.

After attempt 4, a wrong DC point either failed the X check or sent every trial to a transient decision, and a transient that started away from the working point stopped the run with its X error. The "second state" that attempts 3 and 4 met was the unsettled end of ngspice's transient operating point (see "V-to-I loop caught in an unsettled operating point"), which the start-up clamp of vi_amp removed before attempt 5.
