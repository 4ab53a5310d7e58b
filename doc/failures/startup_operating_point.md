# Start-up bench operating point at slow_cold

The CI run of commit fbe9cb2 stopped the startup bench at slow_cold, at 3.3 V and at 3.6 V, with "Transient op failed, timestep too small", so startup and startup_cold_high_supply gave no value. The bench ramps VDD from zero in 10 us while VREFP and the 1 uA of IBIAS are present from the start, and it took an operating point at t = 0 with VDD at zero. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed at slow_cold.

Runs of the bench at slow_cold (`signoff sim signoff/tintap.toml startup --corner slow_cold`) with one part of vi_amp put back at a time:

| vi_amp | Result |
|---|---|
| As before the offset work (commit a530abd) | 22.4 us at 3.3 V and 2.7 V, 21.1 us at 3.6 V |
| As in fbe9cb2 | no operating point |
| fbe9cb2 without the start-up clamp | no operating point |
| fbe9cb2 with the sinks of a530abd | no operating point |
| fbe9cb2 with the loads and cascodes of a530abd | no operating point |
| fbe9cb2 with the input pair at 20/8 | 16.5 us at 3.3 V and 2.7 V, 14.6 us at 3.6 V |

The 40/16 input pair, whose gates sit on VREFP while the rest of vi_amp is at 0 V, leaves that operating point without a solution that Newton's homotopies find at −40 °C. The circuit itself is not at fault, since an unpowered die has every node at 0 V. The bench now starts its transient from that state (`uic`), which is the power-up it is meant to show, and keeps the 40/16 pair for its offset. With it the bench reads 8.5 to 12.5 us at tt, slow_cold and fast_hot at 2.7, 3.3 and 3.6 V (`signoff sim signoff/tintap.toml startup --corner tt,slow_cold,fast_hot`).
