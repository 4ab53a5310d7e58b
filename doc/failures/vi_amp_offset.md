# V-to-I amplifier offset too large (partly open)

The first vi_amp had an offset of 3.0 mV at 1 sigma (0.9% of span at 3 sigma), because its undegenerated current sinks and loads turned their mismatch into input offset.

rppd degeneration (0.2 V on the sinks, 0.1 V on the loads) and larger devices brought it to 0.83 mV at 1 sigma over 40 scratch seeds at tt. Phase margin fell from 80 to 84 degrees to 66 to 76 degrees. The 3 sigma offset of 2.5 mV is still above the 2 mV (0.2% of span) of the boundary DNL budget.
