# V-to-I offset bench in the second state

The vi_offset bench solved one operating point with nodesets on X, the follower gate, the mirror diode and the cascode bias. With the drawn replica, interpolator and mirrors extracted, 4 of 20 mismatch seeds at tt settled with X 528 to 589 mV below VREFP, the second state of vi_amp that the pending list already holds, so the bench's spread read 232 mV at 1 sigma (`make finds`, 2026-12-25).

The bench now ramps the supplies, references and bias from zero in 2 us, as the product powers up, and averages X − VREFP from 50 to 60 us. Every one of 60 seeds reached the working state, with 0.65 mV at 1 sigma, at about 15 s a seed.
