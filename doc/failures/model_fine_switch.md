# Fine tap change in the model's core deck

The model_match core deck reads VOUT at fine tap 0 and at fine tap 31. A change of fine tap inside its paused DC sweep flips two level shifter latches, and each flip is a fold of the DC solution that takes about 2,000 Newton iterations in this deck.

These were run with `signoff sim signoff/tintap.toml model_match --corner tt --samples 4` (the fault cases on a copy with coarse_unit_short applied):

- Old switch off before the new one on: for one point the buffer input floats, which DC cannot solve, and the nominal run ended with "The operating point could not be simulated successfully".
- New switch on first, with a change after every coarse move: 90 s of CPU for the nominal core deck instead of 10 s.
- New switch on first, changed once at coarse tap 31: the nominal run and the four seeds passed in 26 to 42 s each, but under the fault seed 1 failed at the first operating point and seed 2 during the change.
- A nodeset of 0.8 V on the buffer input and VOUT cleared that first operating point, but the first operating point of the unpatched seed 2 then failed.
- `itl2=500` carried the change through on the fault's seed 2, but the leg moves of the trim search then iterated up to 500 times before gmin stepping, and a seed took 175 s.
- A second sweep started from a new operating point at the calibrated trim code and tap 31 failed at that operating point on seed 1 and on the fault's nominal run.

The buffer now starts unpowered, and its supply is ramped to VDD over 16 points after the first operating point. The deck runs one sweep for each fine tap, with the level shifters held, and each sweep starts from the first sweep's state (trim code 16 at tap 16). The first sweep searches the trim code, and the second moves straight to it. The script fails when IB differs by more than 10 uV between two reads of one coarse tap, so the two sweeps are checked to reach the same state. The nominal run and the four seeds at tt then passed in 43 to 55 s of CPU each, and so did the five runs under coarse_unit_short (47 to 59 s), with the same figures as the runs that changed the fine tap inside the sweep. model_inl reads no VOUT, leaves the output path out of its core deck and takes the buffer offset from the buffer deck.
