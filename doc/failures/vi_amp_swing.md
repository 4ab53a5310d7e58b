# V-to-I amplifier output swing at slow_cold

The degenerated loads cut the output swing at 2.7 V and −40 C to 0.19 V above the follower gate, below the 0.25 V margin of the headroom plan.

The PMOS cascode-bias resistor was cut from 250 to 200 kohm, which restores about 0.25 V.
