# Residual read before it settled

The first cut of the DC-and-transient residual bench read each tap 2 us after the final trim code, the centring leg and the tap change, and it gave 4.6, 0.7 and −2.6 nA at taps 0, 16 and 31 for tt sample 1, with spreads of up to 9 nA at fast_hot (`signoff sim signoff/tintap.toml residual --corner tt,fast_hot --samples 2`). A waveform of the same run shows the residual settling with a time constant of 2 to 4 us after each change, mostly from the trim legs' drain nodes, which swing between the dump node at VSW and the sink's summing node. A sweep of all 32 trim codes with 0.4 us holds read 3 to 6 nA high for the same reason.

The bench now holds the final code 10 us at tap 16 and each later tap 6 us, and reads the last microsecond of each hold, where the waveform is within about 0.2 nA of its end value. The walk takes its line from one DC point at code 16 instead of from a fast sweep.

## Reads still short of settled on the extracted core

The claim above, that each reading is within about 0.2 nA of its end value, came from the schematic. A probe copy of the bench at tt on the extracted core, holding tap 0 until 165.5 us, read tap 0 2.2 nA from its end value in the bench's window, because each idle trim leg's drain then sat at VSW on the sink's dump node (see "Trim legs left a slow residual tail"). With the dump follower the legs' tail is gone, but each tap change still steps the sink output by up to 0.5 V, which the drawn sink couples into its mirror gate by 21 fF, and the gate recovers with a time constant of about 2.4 us. The reads then stood about 0.4 nA from settled at tap 0 and about 1 nA at taps 16 and 31 (tap 16 read −3.03 nA against −2.02 nA with tap 16 held through the end of calibration).

The bench now reads each tap in the microsecond from 9.75 us after its select changes: tap 0 at 139 to 140 us, tap 16 at 150 to 151 us and tap 31 at 161 to 162 us, and the run ends at 162 us instead of 147 us.
