# First operating point of the model's core deck

The first operating point of the model's core deck solves the whole core from nothing and needs gmin stepping on every seed. Its success depends on the netlist, not only on the circuit.

With the coarse tap selects of taps 7 and 23 and the logic supply added to the core deck of both model benches (identical circuit at the first point, since those selects were off), `signoff sim signoff/tintap.toml model_inl --corner tt,slow_cold,fast_hot --samples 30 -j 2` failed at tt sample 15: "The operating point could not be simulated successfully" after gmin and source stepping, on a seed that the previous deck solved in every CI run.

The parts that only model_match needs (the logic supply, the selects of taps 7 and 23, the fine switches and the buffer) now sit in benches/model_output.sp, which only model_match includes, so model_inl's core deck is the same netlist as before. The rerun of the same deck at tt sample 15 passed in 14.6 s.
