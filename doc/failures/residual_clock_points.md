# Residual bench time points on the clock

The full transient calibration took about 300 s a seed at tt on one core with reltol 1e-4, and 380 to 440 s with 8 busy cores, so its 63 runs held most of CI's CPU time. Its time points fell on the clock. Each corner of the 1 MHz pulse clock is a breakpoint, after which ngspice restarts at a tenth of the step and at most doubles it each point, so every edge cost about 25 points and the bench took 54 points a microsecond even where nothing else moved (9906 accepted points at reltol 1e-3, a run of the bench with its time vector written out). ngspice also cuts the truncation tolerance trtol from 7 to 1 in any circuit that holds XSPICE devices, which the logic's bridges are.

The clock is now a sine between 0 and VDD_LOGIC, which sets no breakpoints, and the step is held at 250 ns so that each half-cycle holds a time point. After power-up, `set xtrtol` raises trtol to 3 and reltol goes to 1e-3 (see the note on the power-up steps). With trtol 7 from the start, the nominal run at tt took 1716 accepted points and 9016 Newton iterations, and its residuals moved by at most 0.17 nA. The dac bench takes the same clock and trtol, and keeps reltol at 1e-4.

A digital oscillator (XSPICE `d_osc`) in place of the analog clock was tried first and failed. It schedules its edges ahead of the analog solution, and when ngspice then rejects a step and goes back in time, the Icarus shim stops with "time reversal". A pulse clock without its 1 kohm and 20 fF took more points, not fewer (6312).
