# V-to-I offset bench in the second state

The vi_offset bench solved one operating point with nodesets on X, the follower gate, the mirror diode and the cascode bias. With the drawn replica, interpolator and mirrors extracted, 4 of 20 mismatch seeds at tt settled with X 528 to 589 mV below VREFP, the second state of vi_amp that the pending list already holds, so the bench's spread read 232 mV at 1 sigma (`make finds`, 2026-12-25).

The bench now ramps the supplies, references and bias from zero in 2 us, as the product powers up, and averages X − VREFP from 50 to 60 us. Every one of 60 seeds reached the working state, with 0.65 mV at 1 sigma, at about 15 s a seed.

That state was not a DC state of vi_amp but the unsettled end of ngspice's 10 us transient operating point, which the loop took 14.5 to 16.2 us to outrun from a zero state ("V-to-I loop caught in an unsettled operating point"). With the start-up clamp in vi_amp, a plain operating point of the same circuit lands in the working state on 20 of 20 seeds at tt. The bench keeps its power-up ramp, which reads the settled offset.
