# Comparator latch offset under mismatch (partly open)

With 4/1 um latch inputs, 2 um regenerative pairs and 0.7 Mohm preamp loads (gain 5 at fast_hot), 2 of 8 mismatch seeds decided a ±1.3 mV input wrongly at fast_hot.

The loads are now 1.4 Mohm, the latch inputs 12/1 um, the regenerative pairs 4/1 um and the latch tail 2/2 um. A ±2 nA residual (±2 mV across the sense resistor at tt) is then decided correctly on 24 of 24 runs (8 seeds at each corner). A ±0.5 mV input is still decided wrongly on 2 to 3 of 8 seeds at tt and fast_hot, because kickback through the latch input gates onto the floating storage nodes turns the latch's common-mode kick into a differential error. The residual offset limit of 0.5 mV is therefore met without mismatch and not yet with it. A second gain stage between the storage nodes and the latch, or a larger storage capacitor with a lower load, is the fix still to be tried.
