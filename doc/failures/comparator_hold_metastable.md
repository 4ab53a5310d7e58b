# Comparator hold latch stuck halfway

The symmetric NOR hold latch started metastable at fast_hot and drew 74 uA from VSW until the first decision.

The comparator's bias-enable complement now clears one side of the hold latch while the comparator is off, so the latch starts from a known state.
