# Charge tolerance of the residual bench

At the default charge tolerance of 10 fC, a residual seed took about 13,500 Newton iterations and 100 to 150 s, and CI's 63 residual runs took 112 to 157 core-minutes of a 150 core-minute budget. A profile of one tt run (`rusage` at pauses every 10 us) put 31 s in the first 20 us and about 10 s in each 12-cycle SAR step, where each logic edge started a burst of 40 to 90 time points. Looser reltol and vntol changed nothing; chgtol did: the level shifters' internal nodes hold femtocoulombs, and the 10 fC floor held their truncation error to picosecond steps after every edge. With chgtol 1e-12 the tt run took 6,744 iterations and read the same residual within 0.05 nA and the same boundary DNL within 0.001 LSB.

A floor of 1 pC throughout stopped 20 of 60 mismatch seeds and one late-reference run with "timestep too small": on the supply ramp between 0.78 and 1.06 us, and within 0.2 us after a latch decision or the end of calibration. 1e-13 from 20 us stopped 2 of 33 seeds at a latch decision. Holding 10 fC for the first 2 us and for 1 us around each latch decision ran the 69 runs of the three corners, but stopped 2 of 10 crossing runs, once at a latch decision and once 0.2 us after a step's trim change. The bench now keeps 10 fC for the first 2 us, while a late VREFP ramps, and from 1 us before each latch decision to 0.9 us after the step's trim change (4 us of each 12-cycle step), and floors it at 1 pC elsewhere. That ran all 30 runs of the six crossings (mean 93 s a run on 8 busy cores).

A resumed run after a failure restarts the analysis, and the Icarus co-simulation cannot restart: ngspice warned "This VVP simulation has already run and can not be reused", saw no ports, and hung without using CPU until its time-out. The bench therefore resumes only while each pause was reached, so a failed run ends at once.
