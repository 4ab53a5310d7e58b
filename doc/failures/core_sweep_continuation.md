# DC sweeps did not shorten the core bench

Each operating point of the core takes about 2000 Newton iterations, because direct Newton iteration fails and dynamic gmin stepping takes over, so eight of them cost 40 to 60 s a corner. A small step from a solved point converges in about one iteration (0.1 mV steps of VREFP), so a version of the bench walked the trim code and then the tap select with two DC sweeps of bench knobs, which blended the switch gates from one logic state to the next in tenths of a code.

In a scratch run at tt on the extracted core, 49 of the 341 sweep points still fell back to gmin stepping, and the run took 631 s against 58 s for the operating points. Whole-code steps were no better. The search and the boundaries agreed with the operating points to 0.000001 LSB, so only the time was wrong. Thirteen `.nodeset` values on the V-to-I loop, the switch rail and the sense node did not avoid gmin stepping either. The bench keeps one operating point for each trial and each boundary, changed with `alter`.
