# Bench could not find a helper subcircuit

vi_loop failed with an unknown subcircuit vi_core, because the sign-off command copies only the cells that a deck instantiates by name.

The deck now includes circuits/vi_amp.spice itself, which holds vi_core and vi_follower.
