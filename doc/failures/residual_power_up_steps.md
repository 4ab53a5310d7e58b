# Power-up steps at loose tolerances

With reltol 1e-3 and trtol 7 from the start, the residual bench stopped with "timestep too small" on 7 of 30 mismatch seeds, every time between 1.03 and 1.42 us, while VDD passed 1.7 to 2.3 V on its 2 us ramp and VSW came up behind it. Runs of the first 4 us over 20 seeds at tt showed that no single setting was enough: trtol 1 with reltol 1e-3 failed 4 seeds, reltol 1e-4 with trtol 7 failed 3, a step limit of 10 ns failed 1, chgtol 1e-16 failed 2 of 40 at slow_cold and fast_hot, and a 10 us ramp moved the failure to 4.3 us with the trouble reported at VREFP. Bringing VDD_LOGIC up first (12 of 20) or last (20 of 20) made it worse. Only reltol 1e-4 with trtol 1, the tolerances of the earlier bench, ran all 60 seeds of the three corners through power-up, and it took 223 s a seed over the whole calibration.

The bench now powers up at reltol 1e-4 and trtol 1, pauses at 20 us, once the bias has settled, and resumes at reltol 1e-3 and trtol 3. ngspice applies options changed during a pause only to a run of the deck's `.tran` card, so the bench runs that card rather than a `tran` command, and `delete all` clears the stop before `resume`. Resuming at trtol 7 was tried first: it stopped tt sample 1 at 90.5 us, in the regeneration of a comparator decision, with "timestep too small". At trtol 3 that seed took 12,643 Newton iterations against 11,502 at trtol 7, 15,831 at trtol 1 and 26,362 at reltol 1e-4 with trtol 1 throughout, and read −3.62 to −0.10 nA against −3.64 to −0.09 nA at reltol 1e-4. A pause at 4 us passed the 63 runs of CI (commit 70e9d43) but stopped the fs_cold_low crossing at 3.6 V at 4.9 us with the trouble at VREFP (`make crossings`); pauses at 8, 12 and 20 us all ran that crossing, at 13,544, 13,631 and 14,011 iterations. The dac bench pauses the same way and resumes at trtol 3 with reltol 1e-4.
