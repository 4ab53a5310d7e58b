# Switch rail overshoots during a fast supply ramp (open)

During a 10 us VDD ramp to 3.6 V at fast_hot, VSW follows VDD up to 3.59 V and stays above 3.3 V for about 5.6 us. The error amplifier has only 1 uA to lift the pass gate through the 4.8 pF Miller capacitor once VDD passes 3.1 V. While this lasts, the level shifters and switch gates see more than the 3.3 V rating.

A gate clamp cut the DC loop gain from 81 to 51 dB and still left 3.3 us above the limit. Halving the capacitors left 5 us. Both were reverted. The fix still to be designed is more amplifier current while slewing, or a bleed on VSW above its target. The item is listed in the pending list.
