# Comparator tail PMOS overstressed while idle

Once the stress bench covered power-up and the idle comparator at VDD = 3.6 V, the comparator's tail PMOS read 3.219 V from gate to drain at the ss_bcs_hot crossing and 3.126 V at fast_hot (`signoff sim crossings/tintap_crossings.toml stress --corner ss_bcs_hot` and `signoff sim signoff/tintap.toml stress --corner fast_hot`). While the comparator is off, its bias node floats up to about VDD − 0.3 V, and the tail node, with nothing holding it, leaks down to about 0.07 V.

The comparator now has a keeper, `xtail_keep` (NMOS 0.5/4 um from VDD to the tail, gate on VDD_LOGIC). It holds the idle tail near VDD_LOGIC less a threshold, below the input pair's turn-on, so it draws no current, and it is off while the tail sits at 1.2 to 1.5 V with the comparator biased. The gain stage added for the offset (see the note on the comparator latch offset) has its own tail, and `xtail2_keep` holds it the same way.

With both keepers, the slower stage precharge of the note on the latch precharge kick, and the switch rail's tail resistor of the note on the late bias, the stress bench reads:

| Corner | Tail PMOS gate to drain | Gain-stage tail PMOS gate to drain | Comparator group |
|---|---|---|---|
| tt | 2.495 V | 2.445 V | 3.005 V |
| slow_cold | 2.632 V | 2.655 V | 2.992 V |
| fast_hot | 2.391 V | 2.398 V | 3.024 V |
| ss_bcs_hot | 2.732 V | 2.814 V | 3.002 V |
| ff_wcs_cold | 2.400 V | 2.420 V | 3.011 V |

The first and last columns come from `signoff sim signoff/tintap.toml stress --corner tt,slow_cold,fast_hot` and `signoff sim extra/tintap_extra.toml stress --corner ss_bcs_hot,ff_wcs_cold`. The stress bench does not list the gain stage's nodes yet, so its column comes from a scratch copy of the bench with the pairs of the gain stage and the latch inputs added, run at the same five corners before the rail change. There, every new pair stays at or below 2.86 V. The comparator group's worst pair is a decision node, which the note on the latch precharge kick covers, and it stays under the 3.15 V aim at every corner run.

The gate_stress row as a whole reads 3.39 to 3.51 V in the same runs, from the level shifter of the centring leg (its output against VSW), now that the configuration simulates the drawn nmirror. That is outside the comparator. The same bench with `--schematic` read 3.016 V at fast_hot.
