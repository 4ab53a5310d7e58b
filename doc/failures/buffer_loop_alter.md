# Buffer loop bench printed one figure for three inputs

The buffer_loop bench changed its input level with `alter` and then ran `reset`, which `alterparam` needs. The reset undid the alter, so all three phase margins were taken at the same input.

The input level is now a `.param`, changed with `alterparam` before each run.
