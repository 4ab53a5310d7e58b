# Residual read before it settled

The first cut of the DC-and-transient residual bench read each tap 2 us after the final trim code, the centring leg and the tap change, and it gave 4.6, 0.7 and −2.6 nA at taps 0, 16 and 31 for tt sample 1, with spreads of up to 9 nA at fast_hot (`signoff sim signoff/tintap.toml residual --corner tt,fast_hot --samples 2`). A waveform of the same run shows the residual settling with a time constant of 2 to 4 us after each change, mostly from the trim legs' drain nodes, which swing between the dump node at VSW and the sink's summing node. A sweep of all 32 trim codes with 0.4 us holds read 3 to 6 nA high for the same reason.

The bench now holds the final code 10 us at tap 16 and each later tap 6 us, and reads the last microsecond of each hold, where the waveform is within about 0.2 nA of its end value. The walk takes its line from one DC point at code 16 instead of from a fast sweep.
