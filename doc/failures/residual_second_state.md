# A second DC state of the V-to-I loop

At tt with VDD = 3.6 V, and on some mismatch seeds at tt, the residual bench's operating point settled with X at 0.84 V instead of 1.3 V (`signoff sim signoff/tintap.toml residual --corner tt --samples 2`, runs tt_vdd_3.6 and tt_sample_2). In that state the input pair of vi_amp steers its whole tail into one folding branch (fold2 at 0.50 V, fold1 at 0.26 V), the amplifier output stalls near 1.4 V, and the follower carries 0.27 uA. The interpolator current is then about half its value and the trim no longer moves the residual, so the comparator decided every trial against the walk.

The transient benches never reach this state: startup, dac and late_reference ramp the supply or the reference from zero and settle at X = 1.3 V. The residual bench now gives `.nodeset` values on X, the amplifier output, its tail and folding nodes, the follower and the sink diode, so that every operating point starts in the working state. The state itself stays in the pending list as an open start-up finding of vi_amp. Why the folded cascode holds it has not been worked out yet, and a start-up aid or larger folding sinks is still to be tried.
