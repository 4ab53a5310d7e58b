# Comparator latch offset under mismatch

With 4/1 um latch inputs, 2 um regenerative pairs and 0.7 Mohm preamp loads (gain 5 at fast_hot), 2 of 8 mismatch seeds decided a ±1.3 mV input wrongly at fast_hot. The loads then became 1.4 Mohm, the latch inputs 12/1 um, the regenerative pairs 4/1 um and the latch tail 2/2 um, which decided a ±2 mV input right on 24 of 24 runs.

The comparator_offset bench runs the comparator with its level shifters, the sense switch, the bias block and the real switch rail through four calibration steps (2 us auto-zero, 8 us sense, 2 us latch) and decides +0.5, −0.5, −0.5 and +0.5 mV around 0.8 V. With the latch on the storage nodes, 1 of 8 seeds at tt and 2 of 8 at fast_hot decided both inputs of one sign wrongly (`signoff sim extra/tintap_extra.toml comparator_offset --corner tt,fast_hot --samples 8 -j 2`). A probe copy of the bench at tt showed why. The latch's rising tail kicked both storage nodes down by 395 mV, so about 1% of mismatch between the sides gave a few mV of differential error, next to a signal of only ±6 mV at the latch inputs for ±0.5 mV in.

A gain stage now sits between the storage nodes and the latch. It is a PMOS pair of 10/2 um on a 0.5 uA tail with 5.2 Mohm rhigh loads, which set the latch inputs near their former 1.3 V. The preamp tail went from 1 uA to 0.5 uA and its loads from 1.4 to 2.8 Mohm, so the preamp keeps its 0.7 V drop and gain, and the comparator still draws 2 uA. The storage nodes now see a common-mode kick of 4 mV, and the latch sees about 200 mV for a 1 mV input at tt and 70 mV at fast_hot.

| Case | tt | fast_hot |
|---|---|---|
| Seeds with a wrong decision, latch on the storage nodes | 1 of 8 | 2 of 8 |
| Seeds with a wrong decision, with the gain stage | 0 of 8 | 0 of 8 |
| Input-referred offset with the gain stage, sigma over 8 seeds | 0.15 mV | 0.27 mV |
| Largest offset of the 8 seeds | 0.26 mV | 0.41 mV |

The wrong decisions come from `signoff sim extra/tintap_extra.toml comparator_offset --corner tt,fast_hot --samples 8 -j 2` before and after the change. The offsets come from a probe copy of the bench with the same seeds, fitted line by line through the gain-stage output at the four decisions. They leave out the latch's own offset, which divides by the 70 to 200 of gain ahead of it.

The gain stage is not auto-zeroed, and its offset divides by the preamp gain of 5 to 9 up to the storage nodes, which the gate capacitance of the gain pair cuts from about 15. At fast_hot, where the rhigh loads are lowest, 3 sigma is therefore about 0.8 mV, still above the 0.5 mV budget.

## Offset of the gain stage

The comparator_offset bench now prints the input-referred offset of each seed as `offset_mv`, besides `wrong_decisions`. It reads the gain-stage output difference (the latch input) 50 ns before each of the four latch edges, with the input at the same moment, and fits a least-squares line through the four points. The offset is the input at which that line crosses zero, and `gain_at_latch` is its slope. The figure leaves out the latch's own offset and the kick of its rising tail, which divide by the gain of 70 or more ahead of the latch. It also reads the gain stage by its internal node names, so a renamed node stops the bench. The budget is the architecture's residual offset of 0.5 mV (section "Blocks and budgets"), taken as 3 sigma with the mean added, over 20 mismatch seeds at tt and at fast_hot. A run takes about 50 s a seed.

| Attempt | Corner | Mean | Sigma | 3 sigma with the mean | Range | Seeds with a wrong decision | Gain at the latch |
|---|---|---|---|---|---|---|---|
| Gain stage, not auto-zeroed | tt | −0.035 mV | 0.224 mV | 0.708 mV | −0.479 to 0.408 mV | 1 of 20 | 182 to 242 |
| Gain stage, not auto-zeroed | fast_hot | −0.063 mV | 0.373 mV | 1.183 mV | −0.810 to 0.606 mV | 5 of 20 | 66 to 75 |
| 1. Larger storage capacitor and gain pair | fast_hot | −0.005 mV | 0.384 mV | 1.157 mV | −0.747 to 0.663 mV | 4 of 20 | 38 to 43 |
| 2. Gain pair diode-connected in auto-zero | tt | −0.008 mV | 0.015 mV | 0.053 mV | −0.034 to 0.019 mV | 0 of 20 | 200 to 220 |
| 2. Gain pair diode-connected in auto-zero | fast_hot | −0.008 mV | 0.037 mV | 0.119 mV | −0.076 to 0.051 mV | 0 of 20 | 66 to 72 |

The first two rows come from `signoff sim extra/tintap_extra.toml comparator_offset --corner tt,fast_hot --samples 20 -j 2 --out build/comparator/base`. Over 20 seeds the spread is wider than the 8-seed estimate above, and ±0.5 mV is decided wrongly on 1 seed at tt and 5 at fast_hot.

Attempt 1 doubled the storage capacitors to 0.24 pF, doubled the gain pair to 20/2 um, halved the preamp loads to 1.4 Mohm so that auto-zero keeps its time constant, and widened the input pair to 40/1 um. Its row comes from `signoff sim extra/tintap_extra.toml comparator_offset --corner fast_hot --samples 20 -j 2 --out build/comparator/attempt1`. It gained nothing, and the gain at the latch fell from about 70 to 40. The input pair is already in weak inversion, so a wider pair adds little gm, and the preamp gain falls with its load. Once the load is set by settling (R·C fixed) and the current by the 2 uA budget, the preamp gain at the storage nodes goes as 1/(C + C_gate). The gain pair's offset goes as 1/√C_gate, so the input-referred offset is smallest with the storage capacitor about equal to the gain pair's gate capacitance, and it grows as √C when both grow. A larger capacitor helps only with more preamp current, which the budget does not have.

Attempt 2 auto-zeroes the gain stage as well. The four auto-zero switches no longer tie the storage nodes to the preamp tail. Each ties a gain-pair gate to its own drain, so during auto-zero the gain pair works as two diodes on its 5.2 Mohm loads, and the storage capacitors hold the preamp's output offset together with the gain stage's own input offset. After auto-zero the latch inputs differ by about one gain-stage offset (1 mV sigma) instead of 25 times that, and this divides by the gain of both stages. The gain pair's gates now rest near 1.2 V, at the latch input common mode, instead of at the preamp tail, and the gain stage settles through its diodes in a few tens of nanoseconds, so it carries no memory of the previous decision. Nothing else changed, so the current stays at 2 uA. The rows come from `signoff sim extra/tintap_extra.toml comparator_offset --corner tt,fast_hot --samples 20 -j 2 --out build/comparator/attempt2`. The budget is met with margin at both corners, 0.119 mV at fast_hot against 0.5 mV, and ±0.5 mV is decided right on every seed.

With attempt 2 in place, `signoff sim signoff/tintap.toml residual startup stress --corner tt -j 2 --out build/comparator/residual_check` met every row it prints at tt. The residual is −4.76 to 3.99 nA over the 20 seeds and the three supply and reference cases, with trim codes 14 to 16. seed_boundary_dnl is −0.060 to 0.126 LSB, start-up takes 17.9 to 18.8 us, and gate_stress reads 3.028 V. The residual_stretch row (±4 nA, a stretch row that gates nothing) is missed on 2 of 60 values, as it was in CI before this change.

The switches now tie the gain-pair gates to the gain-stage outputs, which the stress bench does not list (its pairs of the auto-zero gates against the preamp tail no longer belong to one device). A scratch copy of the stress bench with the four new pairs added, run at tt, fast_hot and slow_cold through a probe configuration (`signoff sim build/comparator/probe.toml stress_probe --corner tt`, then `--corner fast_hot,slow_cold`), reads at most 2.84 V for them at tt and fast_hot and 2.99 V at slow_cold (the NMOS switch gate against the gain output), under the 3.15 V aim. The moment that sets the slow_cold figure was not traced. The comparator group as a whole reads 3.010 V at tt, 3.026 V at fast_hot and 2.993 V at slow_cold.

`signoff sim signoff/tintap.toml dac --corner tt --out build/comparator/dac_check` met every dac row at tt: endpoint error −0.046 to 0.017 LSB, boundary DNL −0.007, 0.025 and 0.023 LSB, calibration ready at 77.68 cycles, settling 1.37 to 1.80 us and 39.38 uA of supply current. Outside the two budget corners, `signoff sim extra/tintap_extra.toml comparator_offset --corner slow_cold --samples 8 -j 1 --out build/comparator/attempt2_cold` decided every input right, with offsets of −0.054 to 0.030 mV (0.031 mV sigma over 8 seeds) and a gain of 550 to 640 at the latch.
