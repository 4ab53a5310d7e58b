# Stale points in the model sweep

The model's sweep over 1024 codes, a DC sweep of the code at ngspice's default tolerances, accepted stale points above about 1 V of output: a code repeated the previous code's output, so the step between them read zero. The monotonic row's minimum of 0 LSB would have let such a sweep pass. The cause was traced only as far as the tolerance: one LSB is about 0.1% of an output near 1 V, the size of the default reltol, and at a tighter reltol every code moves. The sweep deck now runs at reltol 1e-9, and the model benches refuse a sweep that does not hold 1024 codes.
