# Stress bench idle state and reference-first power-up

The stress bench measured gate voltages over a 10 us ramp and for only 4 us after the comparator was disabled, which is too short for the comparator's floating nodes to drift, and it never powered up in the 2 us that the dac and residual benches use. It now runs three cases in one deck and takes each pair's worst over all of them: the 2 us ramp to 3.6 V with 2 us of tap and buffer steps, the 10 us ramp with calibration and normal operation as before, and a 2 us ramp with the comparator biased from 3 to 5 us and then idle for 10 s.

## The idle state as an operating point

The first attempt solved the idle state as an operating point, with each source's dc value at its level after calibration (`signoff sim build/explore/explore.toml stress_op --corner tt --out build/explore/op1`). Dynamic and true gmin stepping and source stepping all failed, and ngspice fell back on its transient operating point, which ended with VSW at 0.43 V and the comparator bias at −0.2 V, a state that the circuit never reaches from a power-up. The bench now reaches the idle state by a transient instead.

The first idle transient ran for more than 5 minutes of CPU at tt and was stopped, since the tap, buffer and comparator input pulses kept running at a constant level, and each of their corners is a breakpoint that holds the step near 3 ns (`signoff sim build/explore/explore.toml stress_idle --corner tt --out build/explore/idle1`, 300 us in 18.8 s). With a 2 s period the same idle reaches 1 s in 4.4 s of CPU (run idle2). There the comparator bias settles at 3.244 V and its tail at 0.930 V within 1 ms, and the storage nodes were still rising at 1 s (0.24 V), so the bench idles to 10 s, where they read 0.44 V at tt and at fast_hot.

## Top coarse switch

The bench now carries one coarse switch on the top tap, fed from VREFP through 2 kohm and sharing the tap switch's common node. With VREFP present before VDD, its PMOS drain forward-biases its well on VSW, and VSW starts at 0.44 V instead of 0 V. That start leaves the idle comparator's bias node at 3.34 V instead of 3.12 V when the comparator is first enabled, so the enable PMOS sees 3.06 V from gate to drain at the edge at tt, against 2.89 V without the switch (scratch copies stress_enb and stress_enb_notop, runs enb1 and enb4, and stress_enb_base without the switch or the start-up block, run enb2). This is below the 3.3 V rating. With the switch's share taken out of the lumped rail load, gate_stress reads 3.060 V at tt, 3.007 V at slow_cold and 3.039 V at fast_hot, and the reference-first case the same (`signoff sim signoff/tintap.toml stress --corner tt,slow_cold,fast_hot -j 2 --out build/stress_final`). The bench's ngspice analysis time is 69.8, 86.9 and 69.1 s at the three corners, against 54.8, 62.2 and 57.1 s before these cases, and the reference-first run at tt takes 64.6 s.

## VDD before VDD_LOGIC

A scratch copy of the bench brought VDD_LOGIC up 2 us after the 10 us VDD ramp ended, and left it off through a 10 s idle at 3.6 V (`signoff sim build/explore/explore.toml stress_logic_late --corner tt --out build/explore/late1`). Each comparator tail keeper has its drain on VDD and its gate on VDD_LOGIC, so with VDD_LOGIC absent it sees the whole of VDD, 3.6 V, from gate to drain, and the comparator's bias node reached 3.23 V against the gain-stage tail while VDD_LOGIC was still coming up. Both are over the 3.3 V rating, so the design supports only a power-up in which VDD_LOGIC is present before VDD passes 3.3 V. The reference-first rows run that order, with VREFP, VREFN, IBIAS and VDD_LOGIC present 5 us before the VDD ramp, and the late_reference_residual row runs VREFP 40 us after the other inputs.
