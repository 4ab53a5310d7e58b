# V-to-I loop operating point stalled

The vi_loop bench stopped at a singular matrix, and gmin stepping from zero ran for more than 5 minutes over the 1024 replica units.

The bench now sets `.nodeset` values on X, both follower-gate nets, the P0 diode and the cascode bias, and the operating point converges in about 3 s at every corner.
