# Operating points of the model's core deck

In this ngspice every `op`, and every new `dc`, starts the core deck with the extracted replica from nothing: about 2,000 Newton iterations and 7 to 9 s a solve, so a trim search and the tap reads took 78 s a seed, as `benches/core.sp` still does, against the 20 s a sample that 90 samples of model_inl allow. Nodesets, gmin stepping, source stepping and transient operating points did not help. The model's core deck instead runs one DC sweep that pauses after each point (`stop after` and `resume`) and alters the switch levels in between, so each later point starts from the last and takes 2 to 10 iterations. Switching a trim leg in one jump sent the solve back to the slow start, so a leg turning on takes 16 points, a leg turning off takes steps of 1/64 through the part where it jumps, and a far tap move takes 8 points each way. A seed now takes 10 to 16 s of CPU at every corner.
