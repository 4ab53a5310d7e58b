# Stale points in the model sweep

The model's sweep over 1024 codes, a DC sweep of the code at ngspice's default tolerances, accepted stale points above about 1 V of output: a code repeated the previous code's output, so the step between them read zero. The monotonic row's minimum of 0 LSB would have let such a sweep pass. The model converges in one iteration at a point that looks unchanged to the default reltol, since the output moves by one LSB in about a volt. The sweep deck now runs at reltol 1e-9, and the model benches refuse a sweep that does not hold 1024 codes.
