# Tintap

Tintap is a 10-bit dual resistor-string DAC in IHP SG13G2 for the bias and stimulus-amplitude rails of a wearable biopotential chip. A 32-tap coarse string of 2 kohm rppd units sets the five MSBs. A 32-unit interpolating string spans one coarse step and sets the five LSBs. Matched current sources bias the interpolator: a cascoded PMOS mirror sources 0.5 uA into its top and a trimmed, cascoded NMOS mirror sinks it at its bottom, so the selected coarse tap carries only their difference. A V-to-I converter forces VREFP − VREFN across a 2 Mohm replica of the interpolator units, so the interpolator span tracks one coarse step over process and temperature. At start-up a calibration senses the residual current across a 1 Mohm resistor with an auto-zeroed latched comparator, and a 5-bit successive-approximation search in the control logic trims the sink. A two-stage Miller buffer drives VOUT.

The analog core uses sg13_hv devices on VDD (2.7 to 3.6 V), and the control logic uses sg13g2_stdcell on VDD_LOGIC (1.2 V). Every device whose gate swings rail to rail runs from a switch rail VSW = min(VDD, 2.2 × VREFP), which is 2.86 V with the nominal reference and keeps every gate at least 0.15 V within the 3.3 V rating of the HV devices.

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
```

## Results

Every figure below comes from one run: `signoff run signoff/tintap.toml` in CI on a clean clone on 2026-12-25, on the schematic (transistor netlists with estimated wire loads, no layout extracted). Each row gives the worst value over the corners run, with the range beside it.

| Row | Figure | Range over runs | Limit | Where the worst occurs |
|---|---|---|---|---|
| function_typical, end-point error at sampled codes | −0.029 LSB | −0.029 to 0.000 LSB, 9 codes | ±1 LSB | tt |
| function, end-point error | −0.029 LSB | −0.029 to 0.011 LSB, 26 values over 3 corners | ±1 LSB | tt |
| residual, after calibration | −2.81 nA | −2.81 to 2.18 nA, 180 values | ±10 nA | slow_cold, sample 17 |
| residual_stretch | −2.81 nA | same run | ±4 nA (stretch) | slow_cold, sample 17 |
| boundary_dnl_bottom, codes 31/32 | −0.021 LSB | −0.021 to −0.004 LSB | ±0.5 LSB | fast_hot |
| boundary_dnl_middle, codes 511/512 | −0.006 LSB | −0.006 to 0.002 LSB | ±0.5 LSB | fast_hot |
| boundary_dnl_top, codes 991/992 | 0.006 LSB | 0.001 to 0.006 LSB | ±0.5 LSB | tt |
| seed_boundary_dnl, per mismatch seed (project row) | −0.175 LSB | −0.175 to 0.153 LSB, 180 values | ±0.5 LSB | fast_hot, sample 16 |
| calibration, reset release to CAL_DONE | 77.5 cycles | 77.4 to 77.5 cycles | ≤ 100 cycles | tt |
| settling, full-scale step | 1.60 us | 1.21 to 1.60 us | ≤ 5 us | fast_hot |
| supply_current, VDD at mid-scale with load | 39.5 uA | one run | ≤ 80 uA | tt, 3.3 V |
| buffer_phase_margin, inputs 0.3, 0.8, 1.3 V | 70.9° | 70.9 to 81.1° | ≥ 55° | fast_hot |
| vi_phase_margin | 65.6° | 65.6 to 76.5° | ≥ 55° | fast_hot |
| rail_phase_margin | 71.4° | 71.4 to 72.8° | ≥ 55° | fast_hot; slow_cold runs at VDD = 3.6 V, where the rail regulates |
| startup, interpolator current after a 10 us VDD ramp | 20.9 us | 14.9 to 20.9 us | ≤ 50 us | slow_cold |
| gate_stress, largest gate-source or gate-drain voltage (project row) | 3.270 V | 1.32 to 3.27 V, 15 values | ≤ 3.3 V | fast_hot |
| late_reference_residual, VREFP 40 us late (project row) | −2.09 nA | −2.09 to −1.93 nA | ±10 nA | tt |

The stress bench's operating point converged only through ngspice's transient fallback, as the sign-off report notes, so a node may start that run unsettled. The model rows (inl, monotonic, model_agreement) and the logic and flow rows are not measured yet; `signoff/pending` lists them.

![Transfer curve at sampled codes](doc/transfer.png)

The plot shows VOUT and its end-point error at the sampled codes, from the dac bench at tt in the same CI run, schematic.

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

## Files

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit for each block. coarse_string, interp, replica, coarse_mux and fine_mux are typed out by scripts/generate_netlists.py |
| layout/ | core.tcl, the Magic script that draws interp, replica, pmirror and nmirror, the resistor marker fix and the kit-rule check |
| rtl/ | tintap_ctrl.sv, the control logic |
| benches/ | ngspice benches, one for each figure |
| measure/ | Python measurement of the whole-circuit bench |
| signoff/ | Sign-off configurations (tintap.toml for the whole circuit, tintap_core.toml for the drawn core), the copies of the locked limits and the pending list |
| extra/ | A configuration for runs kept out of CI: the crossings of the ranges and the mismatch finds |
| tests/ | Unit tests of the measurement, planted faults and test inputs |
| doc/ | Design review, failure notes and plots |

## Running

The project needs ngspice 45 with the Icarus Verilog co-simulation library, Icarus Verilog, Python 3 with venv, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that every remaining failure is listed in `signoff/pending`.

Two commands do everything on a fresh machine, including the Python set-up:

| Command | What it does |
|---|---|
| `make dac` | Runs the whole circuit with the logic at the typical corner and writes `doc/transfer.png` |
| `make layout` | Draws the core with Magic into `build/layout/`, one GDS for each drawn cell |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the drawn cells |
| `make picture` | Writes `doc/core_layout.png` from the drawn cells |
| `make test` | Runs the unit tests with pytest, draws the core, measures its kit rules, then runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | Runs each block's shortest bench at the six crossings of the ranges (about 30 core-minutes, outside CI) |
| `make finds` | Runs the comparator and V-to-I offset benches over mismatch seeds (outside CI) |

CI runs `bash .ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.
