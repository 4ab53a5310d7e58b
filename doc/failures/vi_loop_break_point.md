# No break point for the V-to-I loop gain

Node X drives both the follower source and the amplifier input inside vi_amp, so no pin of the block can break the loop for Tian's method.

vi_amp is built from two subcircuits in the same file, vi_core (the folded cascode) and vi_follower. The vi_loop bench wires the same two parts itself, with the probe at the follower gate, so its lines must be kept in step with vi_amp.
