# Core bench printed no CPU time

`rusage cputime` printed nothing at the end of the core bench. In ngspice 45 in batch mode it prints only on a later call, as the time since the one before.

The bench now ends with `rusage time` and `rusage totalcputime`, which print the total analysis time and the run's elapsed time. The run has one thread, so the elapsed time stands for its CPU time (a first tt run took 152 s of user time in 156 s).
