# Comparator decision nodes kicked above VSW

At the falling edge of the latch signal the stage nodes of the latch are precharged to VSW within a few ns, and through the gate-source capacitance of the cross-coupled NMOS they lift the high decision node about 0.27 V above VSW. At fast_hot the buffer NMOS on that node read 3.131 V gate to source, and 3.144 V on the worst of five mismatch seeds (`signoff sim signoff/tintap.toml stress --corner fast_hot --samples 5`), right at the 3.15 V aim.

The stage precharge devices `xreset_sn` and `xreset_sp` are now 0.5/2 um instead of 1/0.5 um. They slow the stage nodes, and the kick falls to about 0.16 V. With this change, the tail keepers of the note on the idle tail, the gain stage of the note on the comparator latch offset and the switch rail's tail resistor of the note on the late bias, the decision node is the comparator's worst pair and reads:

| Corner | Decision node | Run |
|---|---|---|
| tt | 3.005 V | `signoff sim signoff/tintap.toml stress --corner tt,slow_cold,fast_hot` |
| slow_cold | 2.992 V | same run |
| fast_hot | 3.024 V | same run |
| ss_bcs_hot | 3.002 V | `signoff sim extra/tintap_extra.toml stress --corner ss_bcs_hot,ff_wcs_cold` |
| ff_wcs_cold | 3.011 V | same run |

Over five mismatch seeds at fast_hot (`signoff sim signoff/tintap.toml stress --corner fast_hot --samples 5 -j 2`) the decision node reads 3.015 to 3.030 V. In the comparator_offset bench the decisions of ±0.5 mV are right on 8 of 8 seeds at tt and fast_hot, so the slower precharge still clears the latch within each 2 us phase.
