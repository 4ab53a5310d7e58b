# Core bench read a boundary step of 31 LSB

The first core bench printed 31.10 LSB at the 31/32 boundary and stopped the trim search at code 9 (`signoff sim signoff/tintap_core.toml core --corner tt`, extracted core). Three of its nine operating points had failed gmin and source stepping and were taken by ngspice's transient fallback, which stops after 10 us with the core still settling. Trial 12 read −4.45 nA where +15.57 nA is right, and at tap 0 the interpolator carried almost no current.

The extracted replica, interp and pmirror hold 1156, 102 and 52 nets that only capacitors reach, one for each resistor body, so the DC matrix has rows with nothing on them. The bench now sets `rshunt=1e15`, which ties every node to ground through 1 fA per volt, and every operating point converges through dynamic gmin stepping at tt, slow_cold and fast_hot. The bench also turns the transient fallback off with `optran 1 1 1 0 0 0`, so an operating point that fails stops the run with an error instead of printing a figure from an unsettled core. After the change the bench reads trim code 15 and −0.0005, −0.0022 and −0.0039 LSB at tt, and the schematic run at tt agrees within 0.000002 LSB.
