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

The gain stage is not auto-zeroed, and its offset divides by the preamp gain of 5 to 9 up to the storage nodes, which the gate capacitance of the gain pair cuts from about 15. At fast_hot, where the rhigh loads are lowest, 3 sigma is therefore about 0.8 mV, still above the 0.5 mV budget. A larger storage capacitor, so that the gain pair's gate divides the signal less, needs a lower preamp load to settle in the 2 us auto-zero, and was not tried.
