Tintap design review
====================

The plan was reviewed before design by working concrete cases through it at
the worst corner of each range. The table keeps every fault that was shown,
with its failing case, its severity, the fix and the test or run that covers
it. Cases R1 to R6 come from the first review of the plan. Cases S1 to S3 come
from a second review, and each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The replica is a distributed RC line of 2 Mohm and about 3.6 pF. With
       the amplifier driving the PMOS mirror gates directly, the V-to-I loop
       crosses near 0.4 to 1 MHz with only 20 to 40 degrees of phase margin,
       and the gate capacitance that would fix it cannot be slewed within the
       50 us start-up limit.
     - Breaks vi_phase_margin or startup at every corner.
     - The amplifier drives an isolated NMOS source follower whose source is
       node X. P0 becomes a diode fed by the follower, so the mirror gates
       leave the loop, and a capacitor at the follower gate sets the
       dominant pole.
     - vi_loop (replica as 1024 units) and startup, at every corner.
   * - R2
     - P0 against P1 at small gate area runs at high gm/ID, so threshold
       spread gives 0.7 to 1.0% of current error at 3 sigma, which is 0.2 to
       0.3 LSB of boundary DNL on one die.
     - Breaks boundary DNL on a 3 sigma die.
     - rppd source resistors on P0 to P2 (gm times Rs about 3, at most 0.3 V
       drop), moderate inversion and more gate area.
     - residual prints the span error and the boundary DNL of each of its
       20 seeds at every corner.
   * - R3
     - A boundary step is 32 times the coarse unit error minus 31 times the
       span error. Small coarse units (2 x 15 um) give 0.18 to 0.29 LSB of
       boundary DNL at 3 sigma, and 7% of 30-seed sets fail the INL limit.
     - Breaks boundary DNL on a 3 sigma die and risks INL.
     - Coarse units of 6 x 46 um, sigma about 0.09%.
     - model_inl with 30 seeds at every corner. This bench is not built
       yet and is listed in the pending list. The residual bench's per-seed
       boundary DNL covers the schematic part in the meantime.
   * - R4
     - At VDD = 3.6 V every device whose gate swings rail to rail sees more
       than the 3.3 V gate rating of the HV devices.
     - Breaks the device rating inside the supply range.
     - switch_rail makes VSW = min(VDD, 2.86 V) for every level shifter,
       switch gate and the comparator latch (2.4 x VREFP in the first
       landing, 2.2 x VREFP since case T1).
     - stress (the project's gate_stress row, at most 3.3 V at every
       corner) and rail_loop.
   * - R5
     - With small weak-inversion trim units the 01111 to 10000 carry, where
       the nominal balance sits, errs by about 0.7 step at 1 sigma, so the
       worst of 20 seeds stops two steps low with 9 to 10.6 nA of residual.
     - Degrades the residual margin and fails the 4 nA stretch.
     - Mirror and trim units of 8/32 um, fractional legs as series stacks of
       whole units.
     - residual at every corner with 20 seeds, printing the trim code.
   * - R6
     - The CPU estimate for CI left out fault reruns, the model comparison's
       own whole-circuit run, extraction and the logic flow, and fits
       30 minutes on 8 cores only with perfect packing.
     - Degrades the CI time target.
     - The residual bench runs the core without the buffer and fine
       multiplexer, and faults are aimed at the shortest bench that catches
       them.
     - The measured times are in the section below.
   * - S1
     - The boundary DNL rows of the whole circuit run without mismatch, so a
       die whose coarse unit and span errors add at one boundary is never
       held to the 0.5 LSB limit.
     - Leaves boundary DNL on a real die unchecked.
     - The residual bench forms each boundary step of each seed from its
       coarse tap voltages and its interpolator span after calibration, and
       the project's own row seed_boundary_dnl holds it within 0.5 LSB at
       every corner.
     - residual, 20 seeds at every corner.
   * - S2
     - At slow_cold the supply is 2.7 V, where the switch rail is in dropout
       and VSW follows VDD. The rail loop then has no unity-gain crossing,
       and a bench that reads the phase at the last point would print a
       margin for a loop that does not exist.
     - Gives a false stability figure.
     - rail_loop finds the dropout point itself and opens the loop just
       above it, at 3.3 V and at 3.6 V, whatever the corner's supply. It
       prints each supply beside its margin and fails when it finds no
       unity-gain crossing (case T5).
     - rail_loop at every corner.
   * - S3
     - Calibration starts from reset release. If RESET_N is released while a
       reference or IBIAS is still settling, the search trims against a
       wrong balance and the residual stays large until the next reset.
     - Breaks the residual when the user releases reset early.
     - RESET_N must be released at least 50 us after every one of VDD,
       VDD_LOGIC, VREFP, VREFN and IBIAS is within range. The port table of
       the datasheet states this.
     - residual with VREFP arriving 40 us after the other inputs and
       RESET_N released 50 us after it, the project's own row
       late_reference_residual (within 10 nA) at the typical corner.

Review of the first landing
---------------------------

The first landing was read again with its CI report, its waveforms and runs
at crossings of the ranges. Cases T1 to T7 below were shown and fixed in
the landing that drew the core, and T8 and T9 in the one that built the
model. Each figure names its run. "CI" means `signoff run` on both
configurations in the CI run of this landing, described in the section on
CPU time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - VSW regulated to 2.4 x VREFP = 3.12 V. gate_stress read 3.270 V at
       fast_hot, with 30 mV left for the rail's own offset and a reference
       at its tolerance, and 3.309 V at a crossing of ff MOS, wcs passives,
       -40 C and 3.6 V. During a 10 us power-up ramp to 3.6 V, VSW followed
       VDD to 3.59 V. The comparator's bias-enable PMOS and the nmirror
       steering and dump switches were not in the stress list, and ss was
       never stressed at a regulated rail.
     - Breaks the 3.3 V gate rating inside the supply range.
     - The rail regulates to 2.2 x VREFP = 2.86 V. A cascoded error
       amplifier with the Miller capacitor at the cascode source, a
       follower that holds the pass gate in dropout, a start-up device and
       a feed-forward capacitor keep VSW under its target during the ramp.
       The comparator's idle tail is held, and its precharge devices are
       weaker. The stress bench runs at 3.6 V at every process corner,
       over the ramp, three decisions and normal operation, and lists
       every device that sees VSW or VDD.
     - stress in CI (gate_stress, aim 3.15 V) and its mismatch seeds;
       the crossings run.
   * - T2
     - The 60 residual seeds took 273 of 307 core-minutes, so CI took 38
       to 43 minutes on 8 cores and would not land on 2 cores.
     - CI misses its time aim and may not land on a small machine.
     - The residual bench is again the full transient calibration with the
       logic in Icarus, made cheaper where its time went. Each corner of
       the pulse clock was a breakpoint worth about 25 time points, so
       the clock is now a sine, and the step is held at 250 ns. The bench
       powers up at reltol 1e-4 and trtol 1 for 20 us, then resumes at
       reltol 1e-3 and trtol 3. ngspice cuts trtol to 1 in any circuit with XSPICE
       devices; looser tolerances on the supply ramp stopped 7 of 30
       seeds, and trtol 7 after it stopped one seed in a comparator
       decision. A run at tt took 18,539 time points before
       and about 2,600 then. The charge tolerance is floored at 1 pC
       instead of 10 fC except in the first 2 us and in 4 us around each
       latch decision and trim change, which cut a tt run from 13,500 to
       about 9,500 Newton iterations. The dac bench takes the same clock and
       trtol. The DC-walk bench of
       commit 32f41c5 (218 s a seed, 3 of 62 runs wrong) stays out of
       CI as residual_walk. The failure notes "Residual bench time
       points on the clock", "Power-up steps at loose tolerances"
       and "Charge tolerance of the residual bench" give the runs.
     - CPU time below; residual_walk in the pending list, out of reach
       after five attempts ("DC-walk residual bench failed in CI").
   * - T3
     - The residual bench had neither the fine multiplexer nor the buffer
       input, so IB carried about 0.33 pF instead of about 0.5 pF and the
       sense time constant was understated.
     - Makes the residual row optimistic.
     - The residual bench simulates the whole circuit: the fine
       multiplexer driven by the logic, the buffer with its own bias and
       the 10 pF and 100 kohm load, so IB and the taps carry what they
       carry in the product. The sense time constant with this load, from
       the impedance at IB with the run switch open, was 0.60 to 0.69 us
       at slow_cold in residual_walk (`signoff sim signoff/tintap.toml
       residual --corner slow_cold --samples 2` while it was the residual
       bench), so the 8 us sense phase holds at least 11 time constants.
       No SAR phase was shortened.
     - residual in CI, 20 seeds at every corner.
   * - T4
     - model_agreement compares model and transistors at nominal, where
       every boundary DNL is near zero, so a model without its mismatch
       terms would pass.
     - Lets a wrong model carry the INL and monotonic rows.
     - model_match takes the model's parameters and the transistors'
       boundary DNL from one core deck at each seed and prints their gap.
       The project row model_seed_agreement holds that gap within 0.03
       LSB over four mismatch seeds at tt, beside the locked ±0.2 LSB at
       nominal; the gaps seen are within 0.0004 LSB.
     - model_match at tt with four seeds, model_seed_agreement.
   * - T5
     - The stress bench converged only through ngspice's transient
       fallback, and failed outright at a crossing. rail_loop found no
       crossing at 3.0 V, at the edge of dropout.
     - A check that cannot run at a legal operating point.
     - The stress bench starts from a zero supply and ramps it, so it
       needs no operating point. rail_loop finds its own dropout point.
       `make crossings` runs each block's shortest bench at six crossings,
       and the supply and temperature crossings are project rows on
       slow_cold and fast_hot.
     - Crossings table below; the project rows in CI.
   * - T6
     - A crossing kept as a new corner carries every locked row without a
       corner list with it, at about 12 core-minutes a corner.
     - Breaks the CI budget.
     - Supply and temperature crossings are project rows with `at` on
       slow_cold (3.6 V) and fast_hot (2.7 V) for residual, vi_loop,
       buffer_loop and startup. Process against passives, sf and fs stay
       in `make crossings`.
     - The project rows in CI; crossings table below.
   * - T7
     - At nominal and with capacitance-only extraction, core_boundary_dnl
       equals the schematic's DC figure, since LVS already rejects a size
       1% off. A dummy with both ends on one signal net is dropped by
       netgen, so neither check sees it.
     - A layout fault that nothing catches, and a row mistaken for
       evidence of matching.
     - The layout fault moves one N1 unit of the nmirror array onto the
       diode's drain, so N0:N1 becomes 33:27, and lvs must refuse it. All
       resistor dummies sit on VSS, so no dummy loads a signal net. The
       matching is shown by the drawing (one unit shape and orientation,
       dummies on every side, interp abutting the replica array, common
       centroids) and by LVS, not by the row. vi_loop and startup
       simulate the extracted core.
     - lvs and the layout fault in the core configuration; core in CI.
   * - T8
     - signoff sets one seed a deck, and the kit draws each device's
       mismatch as the netlist expands, so a string-only deck and a core
       deck at one seed are two dies. Model parameters taken from several
       decks describe another die than the transistors they are compared
       with.
     - Makes the seed-by-seed agreement unreachable or toothless.
     - The model benches solve one core deck a seed (coarse string, tap
       and run switches, V-to-I converter, drawn replica, interpolator
       and mirrors), as one DC sweep paused at each point so that alter
       keeps the draw, with the trim search, the centring leg and the
       taps read in it. At tt, sample 1 (`signoff sim signoff/tintap.toml
       model_match --corner tt --samples 4` on 2026-12-25), tap 16 read
       0.800087552 V in a
       string-only deck and 0.799996960 V in the core deck, and unit 15
       1999.75 against 2001.19 ohm (2001.03 ohm in both at nominal), so
       the two decks are indeed two dies. The buffer's offset and time
       constant come from a deck of their own, which moves no DNL.
     - model_match prints the draw check in its log; model_seed_agreement.
   * - T9
     - With interp, replica and the mirrors drawn, their extracted layout
       is simulated, so a fault patched into one of their schematics
       moves nothing.
     - The faults check would fail.
     - The model fault draws the coarse unit between taps 15 and 16 at
       45 um instead of 46 um in the coarse string, which stays
       schematic. In a run of the faults check alone on 2026-12-25 it
       moved the model's 511/512 boundary DNL from -0.0005 to -0.671 LSB
       (the transistors' to -0.671 LSB), and the
       project row model_boundary_dnl (±0.5 LSB at tt) catches it.
     - The fault coarse_unit_short in CI.

Review of the signed-off design
-------------------------------

The design that first ended in SIGNOFF PASS on both configurations (commit
18403af) was read again with its CI report, its whole-circuit waveforms at
each corner and runs at crossings beyond the three corners. Cases U1 to U8
were shown and fixed in the landing that added background recalibration.
"CI" means `signoff run` on both configurations in the CI run named in the
section on CPU time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The first calibration decision fell before the sink had settled.
       P2's 0.5 uA slewed the sink gate (about 30 pF) from 15 to 52 us at
       slow_cold, and the idle trim legs' series stacks then returned
       their inner nodes' charge out of the gate, so the net tap current
       at trim 16 left the 0.5 nA band only at 101.5 us, against a first
       sense phase at 70.25 us in the dac and residual benches. The mean
       residual at tap 16 over 20 seeds was -1.78 nA at slow_cold, -1.33
       nA at tt and -0.31 nA at fast_hot, against 0.00 nA for a settled
       DC search.
     - Biases the residual by up to half a trim step and uses up the
       stretch margin.
     - A start-up block on the sink gate (sink_start) senses 1/32 of the
       sink current and pushes about 3 uA into the gate from VSW while
       the sink carries less than about half of its final current. Above
       that it is off, passing 0.9 pA at fast_hot, and it needs no logic
       signal. The startup bench now prints the net tap current's
       settling (failure note "Sink unsettled at the first decision").
     - sink_settle (startup, at most 74.5 us from the start of the VDD
       ramp, every corner); residual at every corner with 20 seeds;
       late_reference_residual at tt and slow_cold; make seeds.
   * - U2
     - model_agreement and model_seed_agreement took the model's
       parameters and the transistor boundary DNL from the same node
       voltages, so they checked arithmetic. Nothing between the
       interpolator taps and VOUT was compared.
     - A locked row rested on near-circular evidence.
     - model_match's core deck holds the fine switches of taps 0 and 31
       with their level shifters and the buffer with the product's load.
       The transistor boundary DNL and INL are read at VOUT, and the
       model carries the buffer offset at codes 0, 512 and 992, taken
       from the same deck.
     - model_agreement, model_seed_agreement and the project row
       model_inl_agreement (model INL against VOUT's at nine codes, 4
       seeds at tt, within 0.05 LSB).
   * - U3
     - The datasheet's text gave residual_stretch figures that its own
       table of the same run contradicted, and spoke of a second DC
       solution that the failure notes had closed.
     - A document contradicted its own run.
     - The datasheet tables list the stretch rows with their own limits,
       typed out by the table script from the run, and the text carries
       no figure of theirs.
     - The datasheet against the CI run it names.
   * - U4
     - The README said that the interpolator continues the replica's
       grid. The two are separate cells, and in the picture cell the
       interpolator's active row sits about 300 um above the replica's
       centroid.
     - A matching claim that the drawing did not make.
     - The README says what is drawn. The move of the interpolator to the
       replica's centroid comes with the drawing of the remaining
       matching-critical blocks.
     - README wording; the drawn core with LVS.
   * - U5
     - The stress bench measured gate voltages over a 10 us ramp only, and
       for only 4 us after the comparator was disabled.
     - A power-up case with no rating check.
     - The stress bench adds a 2 us ramp to 3.6 V and a 10 s idle after
       the comparator is disabled, and covers the sink start-up block and
       a top coarse switch (failure note "Stress bench idle state and
       reference-first power-up").
     - gate_stress at every corner.
   * - U6
     - The power-up order was not stated. With VREFP present and VDD low,
       the coarse switches' wells forward-bias into VSW. With VDD_LOGIC
       absent, each comparator tail keeper sees all of VDD from gate to
       drain.
     - An integration hazard that no bench showed, and a rating broken
       when VDD comes up before VDD_LOGIC.
     - The README and the datasheet state the supported order: VDD_LOGIC,
       the references and IBIAS present before VDD passes 3.3 V, and
       RESET_N released 50 us after the last input.
     - gate_stress_reference_first, startup_reference_first and
       sink_settle_reference_first at tt, with VREFP, VREFN, IBIAS and
       VDD_LOGIC present 5 us before the VDD ramp.
   * - U7
     - buffer_loop drove the buffer through 100 ohm and 100 pF, not
       through a fine switch from an interpolator tap.
     - A bench that did not load the block as the product does.
     - buffer_loop drives the buffer through eight coarse units (the
       middle tap's 16 kohm), the coarse and run switches, the extracted
       interpolator to t31 and fine switch 31 on the switch rail, with
       the 31 idle fine switches on the buffer input.
     - buffer_phase_margin and its two supply crossings.
   * - U8
     - `make dac` failed on a fresh clone, because its target did not
       draw the layout that the configuration names.
     - The README's first command did not run on a fresh machine.
     - Every README command that simulates the drawn cells draws them
       first.
     - `make dac` on a fresh clone with an empty HOME, recorded in the
       README.
   * - U9
     - With VREFP absent, the switch rail's pass gate sits at VDD, so
       xstart and xcatch see up to all of VDD.
     - An allowed order broke a rating.
     - References before VDD passes 3.3 V.
     - None; no bench reads these gates with VREFP late.

In the CI run of commit 12a2ce5, sink_settle read 50.2 us at tt, 55.8 us
at slow_cold and 47.8 us at fast_hot, against 74.5 us. The mean residual
at tap 16 over the 20 seeds moved from -1.33, -1.78 and -0.31 nA (tt,
slow_cold, fast_hot) before the fix to +0.15, +0.15 and +0.11 nA after it, and the residual row now reads -2.63 to 2.65 nA over 180
values, inside the ±4 nA stretch. The tap 0 mean at fast_hot is +0.79 nA,
0.68 nA above tap 16, as in the nominal fast_hot run. That is the sink's
output-voltage dependence at the 0.3 V tap, which the error budget carries
as its own 2 nA term, and not a start-up bias. The 200-seed residual run of `make seeds` at tt
(section Longer sweeps) read -2.18 to 2.32 nA, with none of its 600 values
outside the ±4 nA stretch, against 30 before the block. late_reference_residual read
1.87 nA at tt and -1.87 nA at slow_cold. model_agreement, model_seed_agreement
and model_inl_agreement read -0.00035, within 0.0003 and within 0.0079 LSB
at VOUT. buffer_phase_margin fell from 70.9 to 67.8 degrees with the
product's drive. gate_stress read 3.060 V at most with the 2 us ramp, the
idle state and the reference-first order. A fresh clone of commit de558a2
ran `make dac` with an empty HOME in 5 min 35 s.

The startup and stress benches were run again at the six crossings below
on commit a2b3fee with the sink start-up block (`signoff sim
extra/tintap_extra.toml startup stress --corner ... --samples 2 -j 5`).
sink_settle read 49.9 to 54.3 us (54.6 us with the reference first),
startup 7.6 to 14.0 us and gate_stress 2.16 to 3.12 V, the highest at
fs_cold_low, against 3.02 V there before the 2 us ramp and the idle state.

Crossings
---------

`make crossings` ran each block's shortest bench at six crossings that the
three corners miss, with the drawn core extracted, on 2026-12-25 (commit
c4479a7; `signoff sim extra/tintap_extra.toml stress rail_loop buffer_loop
vi_loop startup residual --corner ... --samples 2 -j 4`, 156 runs, about 90
core-minutes). Each figure is the worst over the nominal run, two mismatch
seeds and the supply rows at 2.7 V and 3.6 V where the bench has them. The
crossings are ss at -40 C and 3.6 V (ss_cold_high), ff at 85 C and 2.7 V
(ff_hot_low), ss MOS with bcs passives at 85 C and 2.7 V (ss_bcs_hot), ff
MOS with wcs passives at -40 C and 3.6 V (ff_wcs_cold), sf at -40 C and 3.6 V
(sf_cold_high) and fs at -40 C and 2.7 V (fs_cold_low).

Every bench converged at every crossing but one: the residual bench, which
then paused its tight tolerances at 4 us, stopped at fs_cold_low with 3.6 V
on "timestep too small" at 4.9 us. The residual columns therefore come from
the bench as it is now, with its 20 us hold and its charge tolerance
windows, run again at the same crossings on 2026-12-25 with the deck of
commit e246aa1 (`signoff sim ... residual --corner ... --samples 2 -j 8`,
30 runs, 47 core-minutes), where every run converged. The same bench with
the tight charge tolerance around the latch decisions only had stopped
two of ten crossing runs (failure note "Charge tolerance of the residual
bench"). Residual figures are over taps 0, 16 and 31 of two mismatch
seeds, or of the nominal run at 2.7 V, at 3.6 V and with VREFP 40 us late.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gate_stress
     - rail margin
     - buffer margin
     - vi margin
     - startup
     - residual
     - residual, supply rows and late VREFP
     - seed boundary DNL
   * - ss_cold_high
     - 2.999 V
     - 79.7 deg
     - 74.4 deg
     - 76.4 deg
     - 22.4 us
     - -3.22 to 2.26 nA
     - -2.80 to 1.92 nA
     - -0.031 to 0.049 LSB
   * - ff_hot_low
     - 3.043 V
     - 80.3 deg
     - 69.7 deg
     - 65.5 deg
     - 16.1 us
     - -3.92 to 0.64 nA
     - -3.49 to 0.52 nA
     - -0.034 to 0.041 LSB
   * - ss_bcs_hot
     - 3.036 V
     - 84.9 deg
     - 69.4 deg
     - 66.1 deg
     - 18.1 us
     - -3.94 to 0.22 nA
     - -3.43 to 0.01 nA
     - -0.032 to 0.043 LSB
   * - ff_wcs_cold
     - 3.019 V
     - 76.5 deg
     - 75.0 deg
     - 76.0 deg
     - 20.2 us
     - -3.25 to 2.35 nA
     - -2.79 to 2.09 nA
     - -0.032 to 0.048 LSB
   * - sf_cold_high
     - 2.998 V
     - 79.1 deg
     - 74.2 deg
     - 76.0 deg
     - 20.1 us
     - -3.29 to 2.23 nA
     - -2.80 to 1.92 nA
     - -0.031 to 0.048 LSB
   * - fs_cold_low
     - 3.019 V
     - 77.0 deg
     - 74.2 deg
     - 76.3 deg
     - 21.6 us
     - -3.31 to 1.22 nA
     - -2.84 to 2.00 nA
     - -0.032 to 0.048 LSB

The supply and temperature crossings also run in CI as project rows
(residual, vi_loop, buffer_loop and startup at fast_hot with 2.7 V and at
slow_cold with 3.6 V). Process against passives, sf and fs stay in this
recorded target.

Design items closed after the review
------------------------------------

Five items of the pending list were worked on 2026-12-25 and landed in
commits 8525f5c and fbe9cb2. Each failure note gives the attempts, the
commands and the run folders.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Item
     - Change
     - Result
   * - Comparator offset (budget 0.5 mV)
     - The auto-zero switches tie each gain-pair gate to its own drain, so
       the gain stage's offset is stored with the preamp's. A larger
       storage capacitor with a larger gain pair gained nothing.
     - 3 sigma plus mean 0.053 mV at tt and 0.119 mV at fast_hot over 20
       seeds, 0.103 mV at slow_cold over 8, against 0.71 and 1.18 mV
       before; every ±0.5 mV input decided right ("Comparator latch
       offset under mismatch")
   * - V-to-I offset (budget 2 mV)
     - Input pair 40/16, 533 kohm under the sinks, 8/16 load cascodes.
     - 1.18 mV at 3 sigma plus mean over 60 seeds at tt, against 2.02 mV;
       phase margin 66.5 degrees or more ("V-to-I amplifier offset too
       large")
   * - V-to-I second state
     - Shown to be the unsettled end of ngspice's 10 us transient
       operating point, not a DC state. A start-up clamp on the amplifier
       output starts the loop in 6.2 to 9.3 us from zero.
     - A plain operating point lands X at VREFP at every corner and supply
       and on 20 of 20 seeds ("V-to-I loop caught in an unsettled
       operating point")
   * - Trim leg settling
     - A source follower on the sink's cascode bias holds the dump node at
       the summing node, instead of VSW. The residual bench reads each tap
       9.75 us after its select changes.
     - The calibration's sense current moves by 0.37 nA or less over the
       last 4 us of a sense phase, against 4.9 nA; the tap reads stand
       within 0.2 nA of settled ("Trim legs left a slow residual tail",
       "Residual read before it settled")
   * - Residual walk
     - Five attempts, among them abstol 1e-16 for its DC point, which
       removed a false convergence on floating resistor-body nets.
     - Out of reach: 7 of 60 runs still wrong ("DC-walk residual bench
       failed in CI"); the residual rows come from the full transient
       bench

One item stays open out of reach: vi_amp draws 2.83 to 2.90 uA with the
bench's bias source, but 3.08 to 3.11 uA with an ideal 1 uA, against its
3 uA budget, after five attempts ("Supply current" in "V-to-I amplifier
offset too large"). The longer sweeps below ran before these changes and
were not run again.

Longer sweeps
-------------

`make seeds` runs the residual bench over 200 mismatch seeds at tt and the
model over 300 seeds at each corner, outside CI. The residual part ran
again on 2026-12-26 with the sink start-up block, on the circuits, logic
and residual deck of commit a2b3fee (`signoff sim signoff/tintap.toml
residual --corner tt --samples 200 -j 6 --out build/seeds/residual`),
sharing the machine with the CI run of commit 12a2ce5. The model part was
not run again after model_inl began to take the buffer offset from the
buffer deck's DC sweep, so its row below is from 2026-12-25 (commit
2f39386).

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Result
   * - residual, 200 seeds at tt, with the sink start-up block
     - 203, all converged
     - residual -2.18 to 2.32 nA at taps 0, 16 and 31, with none of the
       600 values outside the ±4 nA stretch; mean -0.05, -0.23 and -0.21
       nA at taps 0, 16 and 31; trim codes 15 (100 seeds), 16 (96) and 17
       (4); seed_boundary_dnl -0.137 to 0.169 LSB; late reference and
       supply rows -2.08 to 1.87 nA
   * - residual, 200 seeds at tt, before the block (2026-12-25, commit
       2f39386, the deck unchanged since e246aa1)
     - 203, all converged, 400 core-minutes by ngspice's own analysis time
     - residual -4.89 to 4.18 nA at taps 0, 16 and 31 (within ±10 nA;
       30 of 600 values outside the ±4 nA stretch), seed_boundary_dnl
       -0.149 to 0.169 LSB, late reference and supply rows -3.16 to
       0.31 nA
   * - model_inl, 300 seeds at each corner (2026-12-25, commit 2f39386)
     - 900, all ran
     - INL -0.322 to 0.315 LSB (within ±1 LSB and the ±0.5 LSB stretch),
       smallest step 0.809 LSB

CPU time
--------

The CI run of commit 12a2ce5 on 2026-12-26 (`bash .ci/run` on a clean
clone with an empty HOME, 8 cores), the first with the sink start-up
block, the background bench and the model read at VOUT, ended in SIGNOFF
PASS on both configurations with 154 unit tests passed. `.ci/run` printed a
wall time of 33 minutes and 182 core-minutes of CPU, summed over every
process that `make test` started, against the aims of 30 minutes and 200
core-minutes. The 200-seed residual run of `make seeds` shared the machine,
six processes at once at a lower priority, so the wall time is longer than
CI's own. Each run's time below is taken from its folder's file times, so
it counts wall time rather than CPU time under that load and sums to 218
minutes, more than the CPU that `.ci/run` measured.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Longest run
   * - residual
     - 64
     - 125.7
     - 143 s
   * - model_inl
     - 90
     - 30.8
     - 33 s
   * - background
     - 3
     - 20.5
     - 432 s
   * - dac
     - 3
     - 16.9
     - 344 s
   * - stress
     - 4
     - 7.4
     - 137 s
   * - model_match
     - 5
     - 4.4
     - 69 s
   * - startup
     - 6
     - 3.4
     - 36 s
   * - core (drawn core configuration)
     - 3
     - 3.1
     - 70 s
   * - vi_loop
     - 5
     - 2.7
     - 36 s
   * - flow
     - 1
     - 2.2
     - 134 s
   * - buffer_loop, rail_loop and logic
     - 9
     - 1.0
     - 24 s

The five fault reruns took 67 s of the faults checks' time. A second
clean-clone CI run, of commit 79ccc3f (a measurement loader, the Makefile's
background target and documents changed since 12a2ce5), ran on a machine
of its own and printed SIGNOFF PASS on both configurations, 154 unit tests
passed, a wall time of 29 minutes and 188 core-minutes, against the aims
of 30 minutes and 200 core-minutes. The earlier CI
run of commit 1880d9e, before these changes, printed 24 minutes and 162
core-minutes on a machine of its own. The table of the run of commit
e528a13 (26 minutes, 166 core-minutes) was not kept here.

The CI run of commit e246aa1, the last before the model, logic and flow,
took 20 minutes and 125 core-minutes against the then aim of 150, with the
residual bench at 103.5 core-minutes for 63 runs (mean 99 s).

On a quiet machine a residual seed took 73 to 76 s on average at each
corner (69 runs with 6 at once, 86 core-minutes), against 121 s in the CI
run of commit d0c9a02 at the default charge tolerance. Four CI runs of the
benches before that change printed 137, 150, 147 and 163 core-minutes
(commits 70e9d43, d0c9a02, ca97305 and c28dec6), so runs of the same work
differ by about a tenth either way. With the model, logic and flow, a
machine with 2 cores needs about 85 minutes of simulation, within CI's 120
minutes.

Before the changes of case T2, the CI run of commit 32f41c5 took 39
minutes and 266 core-minutes with the DC-walk residual bench (218 s a
seed), and the CI run of commit fd88091, with the full transient residual
bench of the first landing (380 to 440 s a seed), took 60 minutes and 420
core-minutes and ended in SIGNOFF FAIL on a row of its spec group that the
kept end of its log does not name. Every row outside the residual bench
met at every corner and crossing row when that commit was run again here
(`signoff sim signoff/tintap.toml dac vi_loop rail_loop startup stress
buffer_loop --corner tt,slow_cold,fast_hot`), and so did the three residual
crossing rows; its 60 residual seeds were not run again.
