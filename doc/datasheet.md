# Tintap datasheet

Tintap is a 10-bit dual resistor-string DAC macro in IHP SG13G2 for the bias and stimulus-amplitude rails of a wearable biopotential chip. A 32-tap coarse string of 2 kohm rppd units between VREFP and VREFN sets the five MSBs. A 32-unit interpolating string spans one coarse step and sets the five LSBs. Matched current sources bias the interpolator, a cascoded PMOS mirror at its top and a trimmed, cascoded NMOS mirror at its bottom, so the selected coarse tap carries only the difference of the two currents. A V-to-I converter forces VREFP − VREFN across a 2 Mohm replica of the interpolator units, so the interpolator span tracks one coarse step over process and temperature. At start-up a calibration trims the sink until that difference is below one trim step, and a two-stage Miller buffer drives VOUT.

The analog core runs from VDD (2.7 to 3.6 V) with sg13_hv devices, and the control logic runs from VDD_LOGIC (1.2 V) with sg13g2_stdcell. Every device whose gate swings rail to rail runs from an internal switch rail VSW = min(VDD, 2.2 × VREFP), which is 2.86 V with the nominal reference.

## Block diagram

```
 VREFP ──┬──────────────────────────────────────────────┐
         │ coarse_string (32 x 2 kohm)                   │ vi_amp ── follower ── X ── replica (2 Mohm) ── VREFN
         │ taps c0..c31                                  │             │
   coarse_mux (level_shifter + tgate) ── CT              │      pmirror P0 ─┬─ P1 ──► interp top
         │                              │                │                  └─ P2 ──► nmirror N0
         │             cal_switch (run tgate ∥ 1 Mohm)   │
         │                              │                │
         │                              IB ◄── interp bottom, nmirror N1 + 5-bit trim (sink)
         │              comparator (IB against CT) ──► tintap_ctrl (reset synchroniser, SAR, decoders)
         │
   interp taps t0..t31 ── fine_mux (level_shifter + tgate) ── buffer ── VOUT
 VREFN ──┘
 switch_rail: VSW = min(VDD, 2.86 V)     bias: IBIAS (1 uA) into every block
 sink_start: charges the nmirror gate from VSW until the sink carries half its current
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | Analog supply |
| VDD_LOGIC | supply | 1.2 V | Control logic and level-shifter inputs |
| VSS | ground | 0 V | Common ground |
| VREFP | input | 1.3 V | Top reference, coarse string top and V-to-I target |
| VREFN | input | 0.3 V | Bottom reference, coarse string and replica bottom |
| IBIAS | input | 1 uA | Bias current flowing into the pin |
| CLK | input | 1.2 V, 1 MHz | Logic and calibration clock |
| RESET_N | input | 1.2 V | Asynchronous assert and synchronised release, starts calibration |
| CODE[9:0] | input | 1.2 V | Output code, sampled on each rising CLK edge once calibrated |
| IDLE | input | 1.2 V | High during your idle frames, when VOUT is not in use, for background recalibration. Sampled on each rising CLK edge, like CODE. Tie it low if you do not use the mode |
| CAL_DONE | output | 1.2 V | Rises when calibration ends |
| VOUT | output | 0.3 to 1.3 V | Buffered output into 10 pF in parallel with 100 kohm |

The benches drive the references through 100 ohm with 100 pF at the pin, IBIAS as 1 uA in parallel with 10 Mohm, and CLK, RESET_N and CODE through 1 kohm with 5 ns edges. You should provide sources at least as stiff as these.

## Normal operation

Once CAL_DONE is high, the code register samples CODE on each rising CLK edge, and the tap selects change on that edge. CODE[9:5] selects coarse tap k and CODE[4:0] selects interpolator tap j, so VOUT is VREFN + (32k + j) × (VREFP − VREFN)/1024 plus the buffer offset, which is not trimmed. One LSB is 0.977 mV with the nominal 1 V span. The calibration sense resistor is shorted by the run switch and the comparator is unbiased, so nothing in the analog path switches while CODE is constant.

A full-scale step settles to within 0.5 LSB in at most 1.83 us over the three corners, so you can load a new code every two clock cycles at 1 MHz and read a settled output.

![Full-scale steps at tt](full_scale_step.png)

The plot shows the rising and the falling full-scale step into 10 pF and 100 kohm, from the dac bench at tt in the CI run of commit 12a2ce5, whole circuit as schematic with the extracted core. `scripts/plot_step.py RUN/spec/dac/tt doc/full_scale_step.png` draws it from that run's `dac.txt`, and its settling times (1.75 us rising, 1.41 us falling) are the tt values of the table below.

## Start-up and calibration

Release RESET_N at least 50 us after VDD, VDD_LOGIC, VREFP, VREFN and IBIAS are all within range. The bias, the switch rail and the V-to-I converter settle within about 13 us after the end of a 10 us VDD ramp (startup row below). The sink's mirror gate carries about 30 pF, so a start-up block charges it from the switch rail while the sink carries less than half of its current, and the net current into the coarse tap is within 0.5 nA of its final value well before the first sense phase (sink_settle row below). The calibration is only as good as the currents it compares.

Bring VDD_LOGIC, VREFP, VREFN and IBIAS up before VDD passes 3.3 V, that is before VDD or together with it. Each comparator tail keeper has its gate on VDD_LOGIC and its drain on VDD and would otherwise see all of VDD. While VREFP is absent the switch rail's pass gate sits at VDD, so its start-up and catch devices see up to all of VDD. Either is over the 3.3 V rating once VDD passes 3.3 V. With VREFP first, the coarse switches' wells are forward-biased into the switch rail until VDD rises, and the reference-first rows below show that no gate goes over its rating and that the start-up completes.

RESET_N low sets the trim code to 16, closes the run switch, selects coarse tap 16 and interpolator tap 0, and holds CAL_DONE low. The assertion is asynchronous. The release passes through a two-stage synchroniser, after which the sequencer waits 14 cycles with the comparator biased and then runs five successive-approximation steps of 12 cycles each, from trim bit 4 down to bit 0.

| Rising CLK edges after the RESET_N release | Phase |
|---|---|
| 1 to 2 | Synchroniser |
| 3 to 16 | Wait with the comparator biased |
| 17 to 28 | Step 1, trim bit 4 |
| 29 to 40 | Step 2, trim bit 3 |
| 41 to 52 | Step 3, trim bit 2 |
| 53 to 64 | Step 4, trim bit 1 |
| 65 to 76 | Step 5, trim bit 0 |

Each step has three phases.

| Step phase | Cycles | Run switch | Action |
|---|---|---|---|
| Auto-zero | 2 | closed | The trial bit is set and the comparator stores its offset |
| Sense | 8 | open | The residual current builds a voltage across the 1 Mohm sense resistor |
| Latch and decide | 2 | open | The latch resolves, and the bit is kept while the sink current is below the source current |

CAL_DONE rises on the 76th rising CLK edge after the RESET_N release, that is 75 to 76 clock periods later depending on where the release falls in the cycle. On the same edge the 1/8-unit centring leg switches on, which centres the residual within half a trim step, and from the next edge the selects follow CODE. CODE is ignored until CAL_DONE rises. A new RESET_N low restarts the sequence at any time. The calibration row below counts the cycles from the release until CAL_DONE is high and the output has settled at the loaded code, which is 77.7 cycles at most.

![Calibration at tt](calibration.png)

The plot shows the trim code from the five trim bit voltages, the comparator output, the latch and run switch phases, and the sense voltage IB − CT against clock cycles from the RESET_N release. At tt the search goes 16, 24, 20, 18, 17 and ends at 16, and CAL_DONE rises 76.0 cycles after the release. It comes from `calibration.txt` and `dac.txt` of the same dac run at tt (CI run of commit 12a2ce5), whole circuit as schematic with the extracted core, drawn by `scripts/plot_calibration.py RUN/spec/dac/tt doc/calibration.png`. The sense voltage axis is scaled to the sense phases, so the kicks of the switches are clipped.

## Background recalibration

The trim found at start-up holds over temperature and supply, but a start-up calibration that ran before the references or the bias were valid leaves the sink mistrimmed until the next reset. If your host has idle frames, when VOUT is not in use, you can drive IDLE high during them, and the logic then repeats the start-up search in the background without a reset. With IDLE held low the macro behaves exactly as described above.

While CAL_DONE and IDLE are high, the logic runs the search on a shadow trim register, one step at a time, and puts each trial code on the sink only inside a frame. During a frame the selects hold coarse tap 16 and interpolator tap 0, and the centring leg is off while a trial code is applied, as in the start-up calibration, so both searches see the same conditions. IDLE is sampled on each rising CLK edge, like CODE, so drive it from the same clock with the same setup time.

| Rising CLK edge of the frame | What happens |
|---|---|
| 1, the first that sees IDLE high | The trial code goes onto the sink, the centring leg turns off, the comparator is biased, and the selects go to coarse tap 16 and interpolator tap 0 |
| 1 to 7 | The comparator bias and the sink settle, with the run switch closed |
| 8 to 9 | Auto-zero, run switch closed |
| 10 to 17 | Sense, run switch open |
| 18 to 19 | Latch, run switch open |
| 20 | Decision. The next step's trial bit is set and its auto-zero starts, or after bit 0 the new trim and the centring leg are applied on this edge and the comparator is unbiased |
| 32, 44, 56, 68 | Decisions of the following steps, while IDLE stays high |
| The first that sees IDLE low | The step in progress is dropped. The sink returns to the applied trim with the centring leg on, the comparator is unbiased, and the selects take CODE |

A frame of 20 cycles makes one decision, so a whole search takes five such frames, and a frame of 68 cycles or more holds a whole search. A shorter frame makes no progress, and the next frame repeats the dropped step. A search that ends inside a frame leaves the rest of that frame idle, and the next frame starts a new search from trim code 16. If IDLE is already high when CAL_DONE rises, the frame counts from the next edge. The applied trim, which the sink carries outside frames, changes only on the edge that ends a complete search. A RESET_N low at any time restarts the start-up calibration. CODE is sampled on every edge during a frame and applied on the edge after IDLE falls.

The background bench (`benches/background.sp`) runs the whole circuit with the logic in Icarus. It releases RESET_N 3.3 us after the supplies with VREFP held at VREFN, so the start-up calibration runs with no interpolator current and ends at trim 0. It raises VREFP at 82 us, and from 142.75 us it plays idle frames of 20 cycles, 8 cycles apart, with CODE at 1023. It prints the residual after the first complete background search, read from the run switch and sense resistor currents 10 to 11 us after the selects return to the code, the time from IDLE falling until VOUT is within 0.5 LSB of its code, and the trim before and after the search. Its rows are in the tables below (background_residual and background_settling).

![Background search at tt](background.png)

The plot shows the trim code on the sink, split into the applied trim (centring leg on) and the search's trial codes (centring leg off), with IDLE and the comparator bias, against clock cycles from the first idle frame. It comes from the background bench at tt in the CI run of commit 12a2ce5, drawn by `scripts/plot_background.py RUN/spec/background/tt doc/background.png` (`make background` runs the bench at tt and draws it). At tt, slow_cold and fast_hot the search went 16, 24, 20, 18, 17 and ended at 16, from trim 0 after the spoiled start-up.

## Electrical characteristics

The corners are those of the specification.

| Corner | Process | VDD | Temperature | Passives | VDD_LOGIC |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| slow_cold | ss | 2.7 V | −40 C | wcs | 1.08 V |
| fast_hot | ff | 3.6 V | 85 C | bcs | 1.32 V |

The figures come from the CI run of commit 12a2ce5 on 2026-12-26 (`bash .ci/run` on a clean clone, `signoff run` on both configurations, SIGNOFF PASS on both). Each cell gives the worst value at that corner over its runs, with the number of values where there is more than one. Residual (at coarse taps 0, 16 and 31) and seed_boundary_dnl (at the three coarse boundaries) are over 20 mismatch seeds at each corner, inl and monotonic over 30 seeds of the model, model_seed_agreement and model_inl_agreement over the nominal run and four seeds at tt, and the other rows are nominal. A run that prints one value twice leaves one copy in the count. The Netlist column says what was simulated. "Schematic with extracted core" means that the interpolator, the replica and both mirrors are extracted from their layout (capacitance only) and every other block is its schematic with estimated wire loads; the model rows take every parameter from such a core deck at the same corner and seed. The tables are typed out by `scripts/datasheet_table.py` from the run's `spec/values.csv` (`--run "CI 12a2ce5" --drawn dac,residual,vi_loop,startup,stress,background`), with the Netlist column of the model, logic and flow rows written in by hand, since signoff records command benches as configured.

| Row | tt | slow_cold | fast_hot | Limit | Netlist | Run |
|---|---|---|---|---|---|---|
| function_typical | -0.0457 LSB, 9 values | – | – | ±1 LSB | schematic with extracted core | CI 12a2ce5 |
| function | -0.0457 LSB, 9 values | -0.0465 LSB, 9 values | -0.0484 LSB, 9 values | ±1 LSB | schematic with extracted core | CI 12a2ce5 |
| residual | 1.863 nA, 60 values | 2.653 nA, 60 values | 2.428 nA, 60 values | ±10 nA | schematic with extracted core | CI 12a2ce5 |
| residual_stretch (stretch) | 1.863 nA, 60 values | 2.653 nA, 60 values | 2.428 nA, 60 values | ±4 nA | schematic with extracted core | CI 12a2ce5 |
| boundary_dnl_bottom | -0.0068 LSB | -0.0055 LSB | -0.0171 LSB | ±0.5 LSB | schematic with extracted core | CI 12a2ce5 |
| boundary_dnl_middle | 0.0254 LSB | 0.0254 LSB | 0.0276 LSB | ±0.5 LSB | schematic with extracted core | CI 12a2ce5 |
| boundary_dnl_top | 0.023 LSB | 0.0235 LSB | 0.0187 LSB | ±0.5 LSB | schematic with extracted core | CI 12a2ce5 |
| calibration | 77.69 cycles | 77.68 cycles | 77.69 cycles | ≤ 100 cycles | schematic with extracted core | CI 12a2ce5 |
| settling | 1.754 us, 2 values | 1.833 us, 2 values | 1.748 us, 2 values | ≤ 5 us | schematic with extracted core | CI 12a2ce5 |
| buffer_phase_margin | 69.89 deg, 3 values | 71.26 deg, 3 values | 67.84 deg, 3 values | ≥ 55 deg | schematic | CI 12a2ce5 |
| vi_phase_margin | 68.22 deg | 69.51 deg | 66.55 deg | ≥ 55 deg | schematic with extracted core | CI 12a2ce5 |
| rail_phase_margin | 79.66 deg, 3 values | 80 deg, 3 values | 80.54 deg, 3 values | ≥ 55 deg | schematic | CI 12a2ce5 |
| startup | 11.07 us | 12.7 us | 8.626 us | ≤ 50 us | schematic with extracted core | CI 12a2ce5 |
| supply_current | 39.02 uA | – | – | ≤ 80 uA | schematic with extracted core | CI 12a2ce5 |
| inl | 0.2677 LSB, 30 values | 0.2717 LSB, 30 values | 0.2648 LSB, 30 values | ±1 LSB | model, parameters from the extracted core | CI 12a2ce5 |
| monotonic | 0.8763 LSB, 30 values | 0.876 LSB, 30 values | 0.876 LSB, 30 values | ≥ 0 LSB | model, parameters from the extracted core | CI 12a2ce5 |
| inl_stretch (stretch) | 0.2677 LSB, 30 values | 0.2717 LSB, 30 values | 0.2648 LSB, 30 values | ±0.5 LSB | model, parameters from the extracted core | CI 12a2ce5 |
| model_agreement | -0.00035 LSB, 3 values | – | – | ±0.2 LSB | model against VOUT, extracted core | CI 12a2ce5 |
| logic_bench | 0 | – | – | ≤ 0 | RTL in Icarus | CI 12a2ce5 |
| logic_checks | 7.422e+04 | – | – | ≥ 32 | RTL in Icarus | CI 12a2ce5 |
| logic_reset | 0 | – | – | ≤ 0 | RTL in Icarus | CI 12a2ce5 |
| flow_setup_slack | 499.6 ns, 2 values | – | – | ≥ 0 ns | routed logic | CI 12a2ce5 |
| flow_hold_slack | 0.1327 ns, 2 values | – | – | ≥ 0 ns | routed logic | CI 12a2ce5 |
| flow_violations | 0 | – | – | ≤ 0 | routed logic | CI 12a2ce5 |
| sink_settle | 50.22 us | 55.78 us | 47.81 us | ≤ 74.5 us | schematic with extracted core | CI 12a2ce5 |
| gate_stress | 3.06 V, 7 values | 3.007 V, 7 values | 3.039 V, 7 values | ≤ 3.3 V | schematic with extracted core | CI 12a2ce5 |
| seed_boundary_dnl | 0.1352 LSB, 60 values | 0.1353 LSB, 60 values | 0.1315 LSB, 60 values | ±0.5 LSB | schematic with extracted core | CI 12a2ce5 |
| background_residual | -2.162 nA | -1.911 nA | -2.324 nA | ±10 nA | schematic with extracted core | CI 12a2ce5 |
| background_settling | 1.799 us | 1.76 us | 1.804 us | ≤ 5 us | schematic with extracted core | CI 12a2ce5 |
| flow_reset | 0 | – | – | ≤ 0 | routed netlist with the kit cell models in Icarus | CI 12a2ce5 |
| model_seed_agreement | 0.0003 LSB, 12 values | – | – | ±0.03 LSB | model against VOUT, extracted core | CI 12a2ce5 |
| model_inl_agreement | 0.00787 LSB, 35 values | – | – | ±0.05 LSB | model against VOUT, extracted core | CI 12a2ce5 |
| model_boundary_dnl | -0.00409 LSB, 3 values | – | – | ±0.5 LSB | model, parameters from the extracted core | CI 12a2ce5 |

DNL over all codes (model, 30 resistor-mismatch seeds at each corner, no limit of its own), from the model_inl runs of the same CI run: −0.124 to +0.132 LSB at tt, −0.124 to +0.134 LSB at slow_cold and −0.124 to +0.131 LSB at fast_hot.

The rows of the same run that hold at one corner with a condition of their own are the start-up order case and the crossings of supply and temperature.

| Row | Condition | tt | slow_cold | fast_hot | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| gate_stress_reference_first | reference_lead = 5u | 3.06 V, 7 values | – | – | ≤ 3.3 V | schematic with extracted core | CI 12a2ce5 |
| startup_reference_first | reference_lead = 5u | 11.92 us | – | – | ≤ 50 us | schematic with extracted core | CI 12a2ce5 |
| sink_settle_reference_first | reference_lead = 5u | 50.51 us | – | – | ≤ 74.5 us | schematic with extracted core | CI 12a2ce5 |
| late_reference_residual | reference_delay = 40u | 1.871 nA, 3 values | -1.872 nA, 3 values | – | ±10 nA | schematic with extracted core | CI 12a2ce5 |
| residual_hot_low_supply | vdd = 2.7 | – | – | -2.442 nA, 3 values | ±10 nA | schematic with extracted core | CI 12a2ce5 |
| residual_cold_high_supply | vdd = 3.6 | – | -1.874 nA, 3 values | – | ±10 nA | schematic with extracted core | CI 12a2ce5 |
| vi_phase_margin_hot_low_supply | vdd = 2.7 | – | – | 66.6 deg | ≥ 55 deg | schematic with extracted core | CI 12a2ce5 |
| vi_phase_margin_cold_high_supply | vdd = 3.6 | – | 69.49 deg | – | ≥ 55 deg | schematic with extracted core | CI 12a2ce5 |
| buffer_phase_margin_hot_low_supply | vdd = 2.7 | – | – | 67.66 deg, 3 values | ≥ 55 deg | schematic | CI 12a2ce5 |
| buffer_phase_margin_cold_high_supply | vdd = 3.6 | – | 71.51 deg, 3 values | – | ≥ 55 deg | schematic | CI 12a2ce5 |
| startup_hot_low_supply | vdd = 2.7 | – | – | 10.46 us | ≤ 50 us | schematic with extracted core | CI 12a2ce5 |
| startup_cold_high_supply | vdd = 3.6 | – | 12.15 us | – | ≤ 50 us | schematic with extracted core | CI 12a2ce5 |

The drawn core's own configuration, in the same CI run, simulates the extracted core with the coarse string after a DC trim search.

| Row | tt | slow_cold | fast_hot | Limit | Netlist | Run |
|---|---|---|---|---|---|---|
| core_boundary_dnl | -0.003665 LSB, 3 values | -0.003486 LSB, 3 values | -0.00444 LSB, 3 values | ±0.5 LSB | extracted | CI 12a2ce5 |

The stretch rows are listed with their own limits, and they gate nothing. The supply current is the VDD current at mid-scale with the load and excludes the reference pins. The coarse string draws about 15.6 uA from VREFP into VREFN (1 V across 64 kohm, calculated, not simulated), and the replica sinks the 0.5 uA interpolator current into VREFN.

![INL and DNL over all codes](linearity.png)

INL and DNL over all codes, model with the 30 resistor-mismatch seeds at tt of the CI run of commit 12a2ce5. The worst INL is +0.27 LSB and the smallest step 0.88 LSB. `make linearity MODEL_RUN=<that run's spec/model_inl>` gathers the seeds' sweeps with `scripts/gather_sweeps.py`, and `scripts/plot_linearity.py SWEEP.csv doc/linearity.png --title "..."` draws the plot from a CSV with a column of codes 0 to 1023 and one column of output voltage per seed, and prints the worst INL, the worst DNL and the smallest step of each seed.

## Output noise

The output noise below is an estimate. ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of a clocked circuit can only be estimated from `.noise` at a static operating point. In normal mode with a constant code nothing in the analog path switches, so the static estimate covers the device noise that you see at VOUT. It leaves out the noise of your reference sources (they are noiseless apart from their 100 ohm), supply noise, and clock feedthrough from the logic.

The deck `benches/noise.sp` holds the core in normal mode after calibration (trim code 16 with the centring leg on, which is what calibration finds at tt, run switch closed) at coarse tap 16, and drives 10 pF in parallel with 100 kohm through the fine tap switch and the buffer. The level shifters and the unbiased comparator are static in normal mode, so the deck replaces them by their output levels through 1 kohm. Every operating point is checked to have X within 5 mV of VREFP, because a solver that stops short of the working point leaves X hundreds of millivolts below VREFP (failure note "V-to-I loop caught in an unsettled operating point"). The deck also checks that a 2 kohm rppd unit gives 4kTR in `.noise`, and it gave 1.000 of the expected density. KLU breaks `.noise`, so the deck uses the default solver.

| Figure | Code 512 | Code 528 |
|---|---|---|
| Density at 10 Hz | 6.44 uV/√Hz | 6.44 uV/√Hz |
| Density at 1 kHz | 638 nV/√Hz | 638 nV/√Hz |
| Density at 100 kHz | 82.8 nV/√Hz | 86.5 nV/√Hz |
| RMS, 0.1 Hz to 1 kHz | 62.0 uV | 62.0 uV |
| RMS, 0.1 Hz to 10 MHz | 139 uV | 145 uV |

These figures come from the noise bench at tt on 2026-12-25 (`make noise`, which runs `signoff sim extra/tintap_extra.toml noise --corner tt --schematic --out build/noise`), as schematic throughout. The capacitance-only extraction of the drawn cells changes no noise source, and without KLU the default solver had not finished the first operating point of the deck with the extracted core after 17 minutes, when the run was stopped. Code 528 adds 16 interpolator units between the coarse tap and the output, which carry the noise of the source mirror, and it raises the noise only above about 10 kHz. Below 1 kHz the noise is the flicker noise of the buffer. The device contributions that the deck writes for 0.1 Hz to 1 kHz (`contributions_band_512.txt` in the run folder) give 42.8 uV to each of the two devices of the first-stage NMOS mirror (2/1 um), against 62.0 uV in all, and most of the rest to the PMOS input pair. The 62 uV are about 0.06 LSB rms. A total that starts at 0.1 Hz depends on that lower limit, because the noise is 1/f.

## Area

The drawn core's area is the bounding box of each drawn cell in the GDS that `make layout` writes (`build/layout/*.gds` of 2026-12-26, from the layout script unchanged since commit e246aa1). `scripts/area_estimate.py` reads the boxes with KLayout and prints the tables below, which it typed out on 2026-12-26 at commit 12a2ce5, with the sink start-up block.

| Cell | Size | Area | Device footprint | Ratio |
|---|---|---|---|---|
| interp | 85.7 × 49.5 um | 4,243 um² | 4,810 um² | 0.88 |
| replica | 85.7 × 552.3 um | 47,335 um² | 54,508 um² | 0.87 |
| pmirror | 158.9 × 203.9 um | 32,401 um² | 10,834 um² | 2.99 |
| nmirror | 397.2 × 233.1 um | 92,564 um² | 24,318 um² | 3.81 |
| drawn core | | 176,543 um² | 94,470 um² | 1.87 |

The other blocks are not drawn, so their area is an estimate. The script sums a device footprint for each block from its schematic, which is W + 0.8 um by L + 1.6 um for a MOS device, w + 0.8 um by l + 2 um for a resistor, w + 1.2 um by l + 1.2 um for a MIM capacitor and the library size for a standard cell, with the wire-load capacitors left out. It then scales that sum by the drawn core's ratio of bounding box to footprint, 1.87.

| Block | Instances | Device footprint | Estimate |
|---|---|---|---|
| bias | 1 | 5,441 um² | 10,169 um² |
| switch_rail | 1 | 19,229 um² | 35,935 um² |
| level_shifter | 10 | 931 um² | 1,740 um² |
| coarse_string | 1 | 11,750 um² | 21,959 um² |
| coarse_mux | 1 | 3,295 um² | 6,157 um² |
| vi_amp | 1 | 27,589 um² | 51,558 um² |
| sink_start | 1 | 201 um² | 376 um² |
| cal_switch | 1 | 1,261 um² | 2,356 um² |
| comparator | 1 | 20,378 um² | 38,081 um² |
| fine_mux | 1 | 3,295 um² | 6,157 um² |
| buffer | 1 | 2,534 um² | 4,736 um² |
| undrawn blocks | | | 179,225 um² |

The drawn cells' own ratios run from 0.87 for the resistor arrays to 3.81 for the trimmed sink, so the undrawn blocks take between about 83,000 and 365,000 um², and 179,000 um² is the central estimate. The control logic is not in these tables. The routed logic holds 6,984 um² of standard cells at 37% utilisation, about 19,000 um² of core area, from the flow's final report in the same CI run. Routing between the blocks is not included either, so the analog macro is about 0.36 mm² before the logic and the top-level routing.

![Drawn core: replica with the interpolator on top, pmirror, nmirror](core_layout.png)

The picture is made by `make picture`, and one drawn from the GDS above is identical to it pixel for pixel.

## Sources of the figures

| Figure | Run | Netlist | Script |
|---|---|---|---|
| Electrical characteristics | CI run of commit 12a2ce5, 2026-12-26 | schematic, schematic with extracted core, or extracted, by row | `scripts/datasheet_table.py` |
| Full-scale step plot | dac bench at tt in the CI run of commit 12a2ce5, 2026-12-26 | schematic with extracted core | `scripts/plot_step.py` |
| Calibration plot | the same dac run | schematic with extracted core | `scripts/plot_calibration.py` |
| Background search plot | background bench at tt in the CI run of commit 12a2ce5, 2026-12-26 | schematic with extracted core | `scripts/plot_background.py` |
| INL and DNL plot | model_inl at tt in the CI run of commit 12a2ce5, 2026-12-26 | model, parameters from the extracted core | `scripts/gather_sweeps.py`, `scripts/plot_linearity.py` |
| Output noise | noise bench at tt, 2026-12-25, `build/noise` | schematic | `benches/noise.sp` |
| Area of the drawn core | `make layout`, 2026-12-26 | GDS | `scripts/area_estimate.py` |
| Area of the other blocks | estimate from the schematics | schematic | `scripts/area_estimate.py` |
| Layout picture | `make picture`, 2026-12-25 | GDS | `scripts/plot_layout.py` |
