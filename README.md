# Tintap

Tintap is a 10-bit dual resistor-string DAC in IHP SG13G2 for the bias and stimulus-amplitude rails of a wearable biopotential chip. A 32-tap coarse string of 2 kohm rppd units sets the five MSBs. A 32-unit interpolating string spans one coarse step and sets the five LSBs. Matched current sources bias the interpolator: a cascoded PMOS mirror sources 0.5 uA into its top and a trimmed, cascoded NMOS mirror sinks it at its bottom, so the selected coarse tap carries only their difference. A V-to-I converter forces VREFP − VREFN across a 2 Mohm replica of the interpolator units, so the interpolator span tracks one coarse step over process and temperature. At start-up a calibration senses the residual current across a 1 Mohm resistor with an auto-zeroed latched comparator, and a 5-bit successive-approximation search in the control logic trims the sink. A two-stage Miller buffer drives VOUT.

The analog core uses sg13_hv devices on VDD (2.7 to 3.6 V), and the control logic uses sg13g2_stdcell on VDD_LOGIC (1.2 V). Every device whose gate swings rail to rail runs from a switch rail VSW = min(VDD, 2.2 × VREFP), which is 2.86 V with the nominal reference and keeps every gate at least 0.15 V within the 3.3 V rating of the HV devices once VREFP is present.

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

## Results

The figures below come from the CI run of commit 12a2ce5 on 2026-12-26 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores), which ran `signoff run` on both configurations and ended in SIGNOFF PASS for the whole circuit and for the drawn core, with the five planted faults caught. It took 33 minutes and 182 core-minutes, while the 200-seed residual run of `make seeds` shared the machine at a lower priority. A second clean-clone CI run, of commit 79ccc3f on a machine of its own, gave the same verdicts in 29 minutes and 188 core-minutes. The interpolator, the replica and both mirrors are simulated as extracted from their layout (capacitance only) wherever a bench uses them, and every other block as its schematic with estimated wire loads. The Netlist column says which. Each row gives the worst value over its runs, with the range and the number of values beside it. The table is typed out by `scripts/results_table.py` from the run's `spec/values.csv`, which keeps one copy of a value that a run prints twice.

The residual rows and seed_boundary_dnl come from the residual bench, one mismatch seed a run: the whole circuit with the logic in Icarus, from a supply ramp through the complete calibration to the residual at coarse taps 0, 16 and 31, each read 9.75 us after its select changes, with the boundary steps formed from each seed's coarse taps and interpolator span. It powers up at reltol 1e-4 and trtol 1 and resumes at reltol 1e-3 and trtol 3 after 20 us, floors the charge tolerance at 1 pC outside power-up and the comparator decisions, and its clock is a sine, which the design review explains. The sink start-up block settles the sink before the first decision, so the calibration is centred. The mean residual over the 20 seeds at tap 16 is +0.15 nA at tt, +0.15 nA at slow_cold and +0.11 nA at fast_hot, against −1.33, −1.78 and −0.31 nA before the block. The background rows come from the background bench (section Background recalibration of the datasheet). The stretch rows are printed and gate nothing.

| Row | Worst | Range, count | Limit | Where the worst occurs | Netlist |
|---|---|---|---|---|---|
| function_typical | -0.0457 LSB | -0.0457 to 0.017 LSB, 9 | ±1 LSB | tt | schematic with extracted core |
| function | -0.0484 LSB | -0.0484 to 0.0203 LSB, 27 | ±1 LSB | fast_hot | schematic with extracted core |
| residual | 2.653 nA | -2.625 to 2.653 nA, 180 | ±10 nA | slow_cold sample 4 | schematic with extracted core |
| residual_stretch (stretch) | 2.653 nA | -2.625 to 2.653 nA, 180 | ±4 nA | slow_cold sample 4 | schematic with extracted core |
| boundary_dnl_bottom | -0.0171 LSB | -0.0171 to -0.0055 LSB, 3 | ±0.5 LSB | fast_hot | schematic with extracted core |
| boundary_dnl_middle | 0.0276 LSB | 0.0254 to 0.0276 LSB, 3 | ±0.5 LSB | fast_hot | schematic with extracted core |
| boundary_dnl_top | 0.0235 LSB | 0.0187 to 0.0235 LSB, 3 | ±0.5 LSB | slow_cold | schematic with extracted core |
| calibration | 77.69 cycles | 77.68 to 77.69 cycles, 3 | ≤ 100 cycles | tt | schematic with extracted core |
| settling | 1.833 us | 1.2 to 1.833 us, 6 | ≤ 5 us | slow_cold | schematic with extracted core |
| buffer_phase_margin | 67.84 deg | 67.84 to 78.68 deg, 9 | ≥ 55 deg | fast_hot | schematic |
| vi_phase_margin | 66.55 deg | 66.55 to 69.51 deg, 3 | ≥ 55 deg | fast_hot | schematic with extracted core |
| rail_phase_margin | 79.66 deg | 79.66 to 89.3 deg, 9 | ≥ 55 deg | tt | schematic |
| startup | 12.7 us | 8.626 to 12.7 us, 3 | ≤ 50 us | slow_cold | schematic with extracted core |
| supply_current | 39.02 uA | 39.02 to 39.02 uA, 1 | ≤ 80 uA | tt | schematic with extracted core |
| inl | 0.2717 LSB | -0.2412 to 0.2717 LSB, 90 | ±1 LSB | slow_cold sample 29 | model, parameters from the extracted core |
| monotonic | 0.876 LSB | 0.876 to 0.9936 LSB, 90 | ≥ 0 LSB | slow_cold sample 9 | model, parameters from the extracted core |
| inl_stretch (stretch) | 0.2717 LSB | -0.2412 to 0.2717 LSB, 90 | ±0.5 LSB | slow_cold sample 29 | model, parameters from the extracted core |
| model_agreement | -0.00035 LSB | -0.00035 to 8e-05 LSB, 3 | ±0.2 LSB | tt | model against VOUT, extracted core |
| logic_bench | 0 | 0 to 0 , 1 | ≤ 0 | tt | RTL in Icarus |
| logic_checks | 7.422e+04 | 7.422e+04 to 7.422e+04 , 1 | ≥ 32 | tt | RTL in Icarus |
| logic_reset | 0 | 0 to 0 , 1 | ≤ 0 | tt | RTL in Icarus |
| flow_setup_slack | 499.6 ns | 499.6 to 499.9 ns, 2 | ≥ 0 ns | tt | routed logic |
| flow_hold_slack | 0.1327 ns | 0.1327 to 0.3956 ns, 2 | ≥ 0 ns | tt | routed logic |
| flow_violations | 0 | 0 to 0 , 1 | ≤ 0 | tt | routed logic |
| sink_settle | 55.78 us | 47.81 to 55.78 us, 3 | ≤ 74.5 us | slow_cold | schematic with extracted core |
| gate_stress_reference_first | 3.06 V | 2.165 to 3.06 V, 7 | ≤ 3.3 V | tt reference_lead=5u | schematic with extracted core |
| startup_reference_first | 11.92 us | 11.92 to 11.92 us, 1 | ≤ 50 us | tt reference_lead=5u | schematic with extracted core |
| sink_settle_reference_first | 50.51 us | 50.51 to 50.51 us, 1 | ≤ 74.5 us | tt reference_lead=5u | schematic with extracted core |
| gate_stress | 3.06 V | 2.162 to 3.06 V, 21 | ≤ 3.3 V | tt | schematic with extracted core |
| seed_boundary_dnl | 0.1353 LSB | -0.07013 to 0.1353 LSB, 180 | ±0.5 LSB | slow_cold sample 14 | schematic with extracted core |
| background_residual | -2.324 nA | -2.324 to -1.911 nA, 3 | ±10 nA | fast_hot | schematic with extracted core |
| background_settling | 1.804 us | 1.76 to 1.804 us, 3 | ≤ 5 us | fast_hot | schematic with extracted core |
| late_reference_residual | -1.872 nA | -1.872 to 1.871 nA, 6 | ±10 nA | slow_cold reference_delay=40u | schematic with extracted core |
| residual_hot_low_supply | -2.442 nA | -2.442 to -1.763 nA, 3 | ±10 nA | fast_hot vdd=2.7 | schematic with extracted core |
| residual_cold_high_supply | -1.874 nA | -1.874 to -1.817 nA, 3 | ±10 nA | slow_cold vdd=3.6 | schematic with extracted core |
| vi_phase_margin_hot_low_supply | 66.6 deg | 66.6 to 66.6 deg, 1 | ≥ 55 deg | fast_hot vdd=2.7 | schematic with extracted core |
| vi_phase_margin_cold_high_supply | 69.49 deg | 69.49 to 69.49 deg, 1 | ≥ 55 deg | slow_cold vdd=3.6 | schematic with extracted core |
| buffer_phase_margin_hot_low_supply | 67.66 deg | 67.66 to 74.73 deg, 3 | ≥ 55 deg | fast_hot vdd=2.7 | schematic |
| buffer_phase_margin_cold_high_supply | 71.51 deg | 71.51 to 78.73 deg, 3 | ≥ 55 deg | slow_cold vdd=3.6 | schematic |
| startup_hot_low_supply | 10.46 us | 10.46 to 10.46 us, 1 | ≤ 50 us | fast_hot vdd=2.7 | schematic with extracted core |
| startup_cold_high_supply | 12.15 us | 12.15 to 12.15 us, 1 | ≤ 50 us | slow_cold vdd=3.6 | schematic with extracted core |
| flow_reset | 0 | 0 to 0 , 1 | ≤ 0 | tt | routed netlist with the kit cell models in Icarus |
| model_seed_agreement | 0.0003 LSB | -0.00028 to 0.0003 LSB, 12 | ±0.03 LSB | tt sample 1 | model against VOUT, extracted core |
| model_inl_agreement | 0.00787 LSB | -0.00784 to 0.00787 LSB, 35 | ±0.05 LSB | tt sample 1 | model against VOUT, extracted core |
| model_boundary_dnl | -0.00409 LSB | -0.00409 to 0.00276 LSB, 3 | ±0.5 LSB | tt | model, parameters from the extracted core |

The drawn core's configuration, in the same CI run, gave SIGNOFF PASS, with zero DRC errors and an LVS match for all four cells, the planted layout fault caught by lvs, and:

| Row | Worst | Range, count | Limit | Where the worst occurs | Netlist |
|---|---|---|---|---|---|
| core_boundary_dnl | -0.00444 LSB | -0.00444 to -5.722e-05 LSB, 9 | ±0.5 LSB | fast_hot | extracted |


At tt the extracted core's boundary DNL equals the schematic's DC figure within 0.000002 LSB, as it must with capacitance-only extraction at nominal (`signoff sim signoff/tintap_core.toml core --corner tt` with and without `--schematic`).

Supply and temperature crossings are the rows named hot_low_supply and cold_high_supply. The other crossings, and the crossing failures found on the way, are in the design review. The model rows come from the Verilog-A model with its parameters taken, at each corner and seed, from the transistors with the extracted core (section Model). `signoff/pending` lists the design items that are still open.

![INL and DNL of the model over all codes](doc/linearity.png)

The plot shows the model's end-point INL and DNL over all 1024 codes for the 30 mismatch seeds at tt of the same CI run (`make linearity MODEL_RUN=<that run's spec/model_inl>`). The worst INL at tt is +0.27 LSB and the smallest step 0.88 LSB.

![Transfer curve at sampled codes](doc/transfer.png)

The plot shows VOUT and its end-point error at the sampled codes, from the dac bench at tt in the CI run of commit 12a2ce5, with the extracted core.

## Model

`model/tintap.va` is a continuous-time Verilog-A model of the macro with the ports VDD, VDD_LOGIC, VSS, VREFP, VREFN, CODE[9:0] and VOUT (an instance lists CODE[0] first, since OpenVAF expands a bus from index 0). VOUT is the selected coarse tap plus the interpolator tap over IB plus the untrimmed buffer offset, settling with one time constant. Its parameters are the 32 coarse and 32 interpolator unit errors, the span error of the replica ratio, the tap switch resistance, the residual current after calibration at the bottom, middle and top taps, the buffer offset at codes 0, 512 and 992 (linear in the code between them), and the time constant.

The command benches model_inl and model_match (`scripts/model_bench.py`) take every parameter from simulations at the same corner and seed. The core deck holds the coarse string, the tap and run switches, the V-to-I converter and the extracted replica, interpolator and mirrors. It is solved as a DC sweep paused at each point, so that the mismatch draw is kept through the trim search, the centring leg and the tap reads. A deck of the buffer gives the time constant from a 10 mV step. model_inl takes the buffer offset from a DC sweep of that deck's input, sweeps the model over all 1024 codes and prints the end-point INL, the smallest step and the boundary DNL of each seed.

model_match compares the model with the output that you see. Its core deck also holds the fine switches of taps 0 and 31 with their level shifters on the switch rail, and the buffer with 10 pF and 100 kohm at VOUT, and the model's buffer offset comes from that deck, so the parameters and VOUT describe one die. The deck runs one sweep for each fine tap, because a change of fine tap inside a sweep does not solve reliably in DC, and reads VOUT at codes 0, 31, 32, 255, 480, 511, 512, 543, 767, 991, 992 and 1023. It prints the gap between the model's boundary DNL and that of VOUT at codes 31/32, 511/512 and 991/992 (model_agreement and model_seed_agreement), and the gap between the model's end-point INL and that of VOUT at codes 31, 32, 255, 480, 511, 512, 767, 991 and 992 (model_inl_agreement, within ±0.05 LSB, half the smallest term of the INL budget). These gaps therefore include the fine switches and the buffer's offset as it moves with its input, which the model follows linearly between its three codes. A sweep of the buffer alone, outside CI, puts that offset's bow from a straight line at 0.008 to 0.010 LSB over the three corners.

## Logic

`benches/logic_bench.sv` is a self-checking Icarus bench around tintap_ctrl with a comparator model that answers from a target trim code and an offset. It runs a calibration for every target from 0 to 31 at three offsets, and checks the cycle on which CAL_DONE rises, that CODE is ignored during calibration and registered after it, one-hot selects at every edge, resets during calibration, and reset releases next to a clock edge. It then runs the background search against a cycle-by-cycle model of the frame, in frames of every length from 1 to 40 cycles, and checks the phases and the trim after every edge, that the applied trim changes only on the edge that ends a search, that the comparator is biased only while a step runs, and that the selects take CODE on the edge after IDLE falls. It also covers searches that follow a target moved between them, resets at six points of a frame, IDLE toggled at random during the start-up calibration, and a frame that is already open when CAL_DONE rises. `benches/reset_test.sv` holds RESET_N low with every other input, IDLE included, unknown or random and counts the output bits that are still unknown. `flow/run.sh` takes tintap_ctrl through the kit's stock ORFS flow on ihp-sg13g2 at 1 MHz with slow and fast corners and a 5% derate, prints the slack of each corner and the detailed-route violations, and runs the reset test again on the routed netlist with the kit's cell models.

## Layout

The interpolator, the replica, the source mirror and the trimmed sink are drawn by one Magic script, `layout/core.tcl`, from the kit's device generators. Both resistor arrays use one rppd unit of 2 × 14.84 um in one orientation, in rows with a dummy unit at each end and a dummy row above and below, and every dummy sits on VSS. The interpolator and the replica are two separate cells on the same grid and pitch. Only the picture cell places the interpolator on top of the replica, and there its single active row sits about 300 um (18.5 row pitches) above the centroid of the replica's 32 active rows. A vertical gradient across the two arrays is therefore not cancelled. It becomes span error, which reaches the boundary DNL at 31 times its size. Moving the interpolator's units to the replica's centroid comes with the next drawing work. P0, P1 and P2 are four unit fingers each in two interdigitated rows with their source resistors interleaved beneath them, and the N0 diode, the N1 sink and the trim legs share one 11 × 11 array of 8/32 um units in which every group is point-symmetric about the centre unit. The matching is shown by this drawing and by LVS, and not by the core_boundary_dnl row, which at nominal equals the schematic's DC figure.

![Drawn core: replica with the interpolator on top, pmirror, nmirror](doc/core_layout.png)

The picture is made by `make picture` from the GDS that `make layout` writes. The GDS is rebuilt in CI and is never committed.

| Cell | Size | Area |
|---|---|---|
| replica | 85.7 × 552.3 um | 47,335 um² |
| interp | 85.7 × 49.5 um | 4,243 um² |
| pmirror | 158.9 × 203.9 um | 32,401 um² |
| nmirror | 397.2 × 233.1 um | 92,564 um² |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | Analog supply |
| VDD_LOGIC | supply | 1.2 V | Control logic and level-shifter inputs |
| VSS | ground | 0 V | Common ground |
| VREFP | input | 1.3 V | Top reference, coarse string top, V-to-I target |
| VREFN | input | 0.3 V | Bottom reference, coarse string and replica bottom |
| IBIAS | input | 1 uA | Bias current flowing into the pin |
| CLK | input | 1.2 V, 1 MHz | Logic and calibration clock |
| RESET_N | input | 1.2 V | Asynchronous assert, synchronised release, starts calibration. Release it at least 50 us after VDD, VDD_LOGIC, VREFP, VREFN and IBIAS are all within range |
| CODE[9:0] | input | 1.2 V | Output code, sampled on each rising CLK edge once calibrated |
| IDLE | input | 1.2 V | High during your idle frames, when VOUT is not in use, for background recalibration. Sampled on each rising CLK edge, like CODE. Tie it low if you do not use the mode |
| CAL_DONE | output | 1.2 V | Rises when calibration ends |
| VOUT | output | 0.3 to 1.3 V | Buffered output into 10 pF in parallel with 100 kohm |

## Operation

After calibration the run switch shorts the 1 Mohm sense resistor and the comparator is unbiased. CODE[9:5] selects coarse tap k and CODE[4:0] selects interpolator tap j, so VOUT is the tap voltage plus j interpolator steps, plus the buffer offset, which is not trimmed. The code register samples CODE on each rising CLK edge, and the tap selects change on that edge.

RESET_N low sets the trim code to 16, closes the run switch, selects coarse tap 16 and holds CAL_DONE low. After the synchronised release the sequencer waits 14 cycles with the comparator biased, and then runs five SAR steps of 12 cycles each.

| Step phase | Cycles | Run switch | Action |
|---|---|---|---|
| Auto-zero | 2 | closed | The trial bit is set and the comparator stores its offset |
| Sense | 8 | open | The residual current builds a voltage across the 1 Mohm sense resistor |
| Latch and decide | 2 | open | The latch resolves, and the bit is kept while the sink current is below the source current |

CAL_DONE rises 76 cycles after reset release. The 1/8-unit centring leg then switches on, which centres the residual within half a trim step, and the selects take the code on CODE. A new RESET_N low restarts the sequence at any time, and CODE is ignored until CAL_DONE rises.

### Power-up order

Bring VDD_LOGIC, VREFP, VREFN and IBIAS up before VDD passes 3.3 V, that is before VDD or together with it. Each comparator tail keeper has its gate on VDD_LOGIC and its drain on VDD, so with VDD_LOGIC absent it sees all of VDD from gate to drain. While VREFP is absent the switch rail's pass gate sits at VDD, so its start-up and catch devices see up to all of VDD. Either is over the 3.3 V rating once VDD passes 3.3 V. With VREFP first, the coarse switches' wells are forward-biased into VSW until VDD rises, which the reference-first rows show to be harmless. Hold RESET_N low until 50 us after the last of these inputs is within range. The sink start-up block needs no signal from you, and it is off once the sink carries half of its current.

### Background recalibration

While CAL_DONE and IDLE are both high, the logic runs the start-up search again, one step at a time, on a shadow trim register. The sink carries a trial code only inside a frame, and the trim it carries outside frames changes only on the edge that ends a complete search, where the new trim and the centring leg are applied together. With IDLE held low the logic behaves exactly as without the mode.

| Rising CLK edge of a frame | What happens |
|---|---|
| 1, the first that sees IDLE high | The trial code goes onto the sink, the centring leg turns off, the comparator is biased and the selects go to coarse tap 16 and interpolator tap 0 |
| 8 to 9 | Auto-zero, run switch closed |
| 10 to 17 | Sense, run switch open |
| 18 to 19 | Latch, run switch open |
| 20 | Decision, then the next step's trial bit and auto-zero, or after bit 0 the new trim with the centring leg |
| 32, 44, 56, 68 | Decisions of the following steps while IDLE stays high |
| The first that sees IDLE low | The step in progress is dropped, the sink returns to the applied trim with the centring leg, the comparator is unbiased and the selects take CODE |

A frame of 20 cycles or more therefore makes one decision, a whole search takes five such frames, and a frame of 68 cycles holds a whole search. A shorter frame makes no progress, and the next frame repeats the step that was dropped. A search that ends inside a frame leaves the rest of the frame idle, and the next frame starts a new search from trim code 16. CODE is sampled on every edge during a frame and applied on the edge after IDLE falls. A RESET_N low at any time restarts the start-up calibration.

The mode repairs a start-up calibration that ran before the references or the bias were valid. The trim found at start-up already holds over temperature and supply.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit for each block. coarse_string, interp, replica, coarse_mux and fine_mux are typed out by scripts/generate_netlists.py |
| layout/ | core.tcl, the Magic script that draws interp, replica, pmirror and nmirror, the resistor marker fix and the kit-rule check |
| rtl/ | tintap_ctrl.sv, the control logic |
| model/ | tintap.va, the Verilog-A model, compiled by OpenVAF |
| flow/ | The stock ORFS flow settings, constraints and script for the control logic |
| benches/ | ngspice benches, one for each figure, the model's deck templates and the SystemVerilog logic bench and reset test |
| measure/ | Python measurement of the whole-circuit dac and background benches |
| scripts/ | Netlist generator, the model's command bench, the logic and flow scripts, tables and plots |
| signoff/ | Sign-off configurations (tintap.toml for the whole circuit, tintap_core.toml for the drawn core), the copies of the locked limits and the pending list |
| extra/ | A configuration for runs kept out of CI: the crossings of the ranges and the mismatch finds |
| tests/ | Unit tests of the measurement, planted faults and test inputs |
| doc/ | Design review, failure notes and plots |

## Running

The project needs ngspice 45 with the Icarus Verilog co-simulation library, Icarus Verilog, OpenVAF, Magic, netgen, KLayout, Yosys and OpenROAD with the ORFS flow under `$FLOW_HOME`, Python 3 with venv, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that every remaining failure is listed in `signoff/pending`.

Two commands do everything on a fresh machine, including the Python set-up:

| Command | What it does |
|---|---|
| `make dac` | Draws the core, then runs the whole circuit with the logic at the typical corner and writes `doc/transfer.png`, `doc/full_scale_step.png` and `doc/calibration.png`. On a fresh clone with an empty HOME it took 5 min 35 s with the Python set-up (8 cores, commit de558a2) |
| `make background` | Draws the core, then runs the background recalibration bench at the typical corner and writes `doc/background.png`. On a fresh clone with an empty HOME it took 6 min 12 s with the Python set-up (8 cores shared with other runs, commit 50b0e70) |
| `make layout` | Draws the core with Magic into `build/layout/`, one GDS for each drawn cell |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the drawn cells |
| `make picture` | Writes `doc/core_layout.png` from the drawn cells |
| `make test` | Runs the unit tests with pytest, draws the core, measures its kit rules, then runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | Runs each block's shortest bench at the six crossings of the ranges, with the supply and reference-order rows at each (outside CI; 156 runs and about 90 core-minutes before the reference-order rows were added) |
| `make finds` | Runs the comparator and V-to-I offset benches over mismatch seeds (outside CI) |
| `make model` | Compiles `model/tintap.va` into `build/model/tintap.osdi` |
| `make seeds` | Runs the residual bench over 200 mismatch seeds at tt and the model over 300 seeds at each corner (outside CI) |

CI runs `bash .ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.
