# Model bench tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

UNITS = 32
VREFP = 1.3
VREFN = 0.3
# Interpolator step that makes 32 of them one coarse step of the core table below
STEP = 2000.0 * 15.6e-6 / UNITS


def transfer(coarse=None, interp=None, span_error=0.0, offsets=(0.0, 0.0, 0.0), residuals=(0.0, 0.0, 0.0),
             unit_ohm=2000.0, switch_ohm=0.0):
    """Output of every code for given unit errors and residuals, the model's equations."""
    coarse = np.zeros(UNITS) if coarse is None else np.asarray(coarse)
    interp = np.zeros(UNITS) if interp is None else np.asarray(interp)
    coarse_weights = np.concatenate([[0.0], np.cumsum(1.0 + coarse)])
    interp_weights = np.concatenate([[0.0], np.cumsum(1.0 + interp)])
    span = (1.0 + span_error) * (VREFP - VREFN) / UNITS
    codes = np.arange(1024)
    selected = codes // 32
    below = coarse_weights[selected]
    total = coarse_weights[-1]
    residual = np.interp(selected, [0, 16, 31], residuals)
    taps = VREFN + (VREFP - VREFN) * below / total + residual * unit_ohm * below * (total - below) / total
    # The offset is linear in code through codes 0, 512 and 992, and on to 1023
    offset = np.where(codes <= 512, offsets[0] + (offsets[1] - offsets[0]) * codes / 512,
                      offsets[1] + (offsets[2] - offsets[1]) * (codes - 512) / 480)
    return taps + residual * switch_ohm + span * interp_weights[codes % 32] / interp_weights[-1] + offset


def core_columns(resistances, interp_steps, residuals, tap_gds, run_gds, current=15.6e-6,
                 offset=lambda level: 0.0, codes=None):
    """A core deck table with one point per code read after calibration, and the buffer on its fine tap."""
    codes = model_bench.read_codes("match") if codes is None else codes
    columns = {}
    for index, code in enumerate(codes):
        tap = code // UNITS
        residual = residuals[tap]
        # Units below the selected tap carry the residual as well
        currents = np.array([current + (residual if unit < tap else 0.0) for unit in range(UNITS)])
        volts = VREFN + np.concatenate([[0.0], np.cumsum(resistances * currents)])
        bottom = volts[tap] + residual * (1 / tap_gds + 1 / run_gds)
        interp = bottom + np.concatenate([[0.0], np.cumsum(interp_steps)])
        row = {"v(vrefn)": volts[0], "v(vrefp)": volts[-1], "v(ib)": bottom, "v(ct)": volts[tap],
               "v(top)": interp[-1], "v(x)": volts[-1], "v(buffer_in)": interp[code % UNITS],
               "v(vout)": interp[code % UNITS] + offset(interp[code % UNITS])}
        row.update({f"v(c{k})": volts[k] for k in range(1, UNITS)})
        row.update({f"v(t{k})": interp[k] for k in range(1, UNITS)})
        row.update({f"@n.xstring.xunit{unit}.nr1[ibody]": -currents[unit] for unit in range(UNITS)})
        row[model_bench.RESIDUAL_COLUMNS[0]] = abs(residual) * 0.75
        row[model_bench.RESIDUAL_COLUMNS[1]] = abs(residual) * 0.25
        row[model_bench.RESIDUAL_COLUMNS[2]] = 0.0
        for name, value in zip(model_bench.TAP_SWITCH, (tap_gds / 2, tap_gds / 2)):
            row[name] = value
        for name, value in zip(model_bench.RUN_SWITCH, (run_gds / 2, run_gds / 2)):
            row[name] = value
        for name, value in row.items():
            columns.setdefault(name, np.zeros(len(codes)))[index] = value
    return columns, {code: index for index, code in enumerate(codes)}


def all_residuals(value):
    """The same residual at every coarse tap."""
    return dict.fromkeys(range(UNITS), value)


def test_unit_errors_are_against_the_mean():
    errors = model_bench.unit_errors([1.0, 1.0, 1.0, 1.02])
    assert np.isclose(errors.sum(), 0.0)
    assert np.isclose(errors[3], 1.02 / 1.005 - 1)
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_errors([1.0, -1.0])


def test_ideal_transfer_has_no_error():
    inl, step, dnl = model_bench.model_figures(transfer(), VREFP, VREFN)
    assert np.all(np.abs(inl) < 1e-9)
    assert math.isclose(step, 1.0, rel_tol=1e-9)
    assert all(abs(value) < 1e-9 for value in dnl.values())


def test_boundary_dnl_follows_unit_and_span_errors():
    coarse = np.zeros(UNITS)
    coarse[15] = 0.004
    coarse -= coarse.mean()
    volts = transfer(coarse=coarse, span_error=-0.001)
    _, _, dnl = model_bench.model_figures(volts, VREFP, VREFN)
    # A boundary step is 32 e_k - 31 e, with e_k against the mean unit
    assert math.isclose(dnl["middle"], 32 * coarse[15] - 31 * -0.001, abs_tol=1e-6)
    assert math.isclose(dnl["bottom"], 32 * coarse[0] - 31 * -0.001, abs_tol=1e-6)


def test_inl_is_the_signed_largest_against_the_end_points():
    volts = transfer()
    volts[300] -= 0.4 * (VREFP - VREFN) / 1024
    inl, step, _ = model_bench.model_figures(volts, VREFP, VREFN)
    assert math.isclose(model_bench.largest(inl), -0.4, abs_tol=1e-3)
    assert math.isclose(inl[300], -0.4, abs_tol=1e-3)
    assert math.isclose(step, 0.6, abs_tol=1e-3)


def test_largest_keeps_the_sign_in_both_orders():
    assert model_bench.largest([0.1, -0.3, 0.2]) == -0.3
    assert model_bench.largest([-0.1, 0.3, -0.2]) == 0.3


def test_a_short_sweep_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(transfer()[:1000], VREFP, VREFN)


def test_codes_follow_the_tap_and_fine_reads():
    assert model_bench.read_codes("inl") == [512, 0, 992]
    assert model_bench.read_codes("match") == [512, 480, 32, 0, 992, 543, 1023, 991, 767, 511, 255, 31]


def core_log():
    return (CASES / "model_core.log").read_text().splitlines()


def test_points_are_read_from_the_core_log():
    search, final, trim = model_bench.read_points(core_log(), model_bench.read_codes("match"), passes=2)
    assert search == [(0, 16), (32, 24), (76, 20), (120, 18), (164, 17), (249, 16)]
    assert final == {512: 208, 480: 212, 32: 228, 0: 232, 992: 248, 543: 281, 1023: 297, 991: 301, 767: 317,
                     511: 333, 255: 349, 31: 365}
    assert trim == 16


def test_a_log_without_a_code_fails():
    lines = [line for line in core_log() if "tap 30" not in line]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(lines, model_bench.read_codes("match"), passes=2)


def test_a_log_line_without_its_fine_tap_fails():
    lines = [line.replace("tap 15, fine 0", "tap 15") for line in core_log()]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(lines, model_bench.read_codes("match"), passes=2)


def test_a_pass_at_another_trim_code_fails():
    lines = [line.replace("final trim 16, tap 23", "final trim 15, tap 23") for line in core_log()]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(lines, model_bench.read_codes("match"), passes=2)


def test_a_missing_pass_fails():
    lines = [line for line in core_log() if "point 249 search" not in line]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(lines, model_bench.read_codes("match"), passes=2)


def test_parameters_come_back_from_a_core_table():
    rng = np.random.default_rng(7)
    resistances = 2000.0 * (1 + 0.001 * rng.standard_normal(UNITS))
    interp_steps = 0.0305 / 32 * (1 + 0.003 * rng.standard_normal(UNITS))
    residuals = all_residuals(1.8e-9)
    residuals.update({0: 2.0e-9, 16: 1.88e-9, 31: 1.69e-9})
    columns, final = core_columns(resistances, interp_steps, residuals, tap_gds=1 / 3000, run_gds=1 / 3500)
    values = model_bench.parameters(columns, final)
    expected = resistances / resistances.mean() - 1
    assert np.allclose([values[f"coarse_error{unit}"] for unit in range(UNITS)], expected, atol=1e-9)
    assert np.allclose([values[f"interp_error{unit}"] for unit in range(UNITS)],
                       interp_steps / interp_steps.mean() - 1, atol=1e-9)
    step = (columns["v(vrefp)"][final[512]] - columns["v(vrefn)"][final[512]]) / UNITS
    assert math.isclose(values["span_error"], interp_steps.sum() / step - 1, abs_tol=1e-9)
    assert math.isclose(values["switch_ohm"], 6500.0, rel_tol=1e-9)
    assert math.isclose(values["coarse_unit_ohm"], resistances.mean(), rel_tol=1e-9)
    assert math.isclose(values["residual_bottom"], 2.0e-9, rel_tol=1e-9)
    assert math.isclose(values["residual_middle"], 1.88e-9, rel_tol=1e-9)
    assert math.isclose(values["residual_top"], 1.69e-9, rel_tol=1e-9)


def test_an_off_tap_switch_fails():
    resistances = np.full(UNITS, 2000.0)
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-12, run_gds=1e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(columns, final)


def test_output_dnl_takes_vout_across_each_boundary():
    resistances = np.full(UNITS, 2000.0)
    resistances[15] *= 1.002
    resistances[30] *= 0.999
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-4, run_gds=1e-4,
                                  offset=lambda level: 1e-3 - 2e-4 * level)
    dnl = model_bench.output_dnl(columns, final)
    lsb = (columns["v(vrefp)"][0] - columns["v(vrefn)"][0]) / 1024
    span = interp_steps[:31].sum()
    for name, unit in (("middle", 15), ("top", 30), ("bottom", 0)):
        step = resistances[unit] * 15.6e-6
        # The offset's slope scales the whole step
        assert math.isclose(dnl[name], (step - span) * (1 - 2e-4) / lsb - 1, abs_tol=1e-9)
    assert dnl["middle"] > 0 > dnl["top"]


def test_output_inl_is_against_the_end_points_of_vout():
    resistances = np.full(UNITS, 2000.0)
    resistances[3] *= 1.01
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-4, run_gds=1e-4,
                                  offset=lambda level: 5e-3 - 1e-3 * level)
    inl = model_bench.output_inl(columns, final, (255, 511))
    # Unit 3 is 1% long, so every code above it sits 0.32 LSB high, less its share of the end point
    lsb = ((31 * 2000.0 + 20.0) * 15.6e-6 + 31 * STEP) * (1 - 1e-3) / 1023
    high = 20.0 * 15.6e-6 * (1 - 1e-3) / lsb
    assert math.isclose(inl[255], high * (1 - 255 / 1023), abs_tol=2e-3)
    assert math.isclose(inl[511], high * (1 - 511 / 1023), abs_tol=2e-3)


def test_falling_vout_fails():
    resistances = np.full(UNITS, 2000.0)
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-4, run_gds=1e-4,
                                  offset=lambda level: -2.0 * level)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_inl(columns, final, (255,))


def test_output_offsets_come_from_vout_and_the_buffer_input():
    resistances = np.full(UNITS, 2000.0)
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-4, run_gds=1e-4,
                                  offset=lambda level: 1e-4 - 5e-4 * level)
    offsets = model_bench.output_offsets(columns, final)
    for name, code in model_bench.OFFSET_CODES.items():
        level = columns["v(buffer_in)"][final[code]]
        assert math.isclose(offsets[f"offset_{name}"], 1e-4 - 5e-4 * level, abs_tol=1e-12)
    assert offsets["offset_bottom"] > offsets["offset_middle"] > offsets["offset_top"]


def test_a_core_that_moves_between_reads_fails():
    resistances = np.full(UNITS, 2000.0)
    interp_steps = np.full(UNITS, STEP)
    columns, final = core_columns(resistances, interp_steps, all_residuals(0.0), tap_gds=1e-4, run_gds=1e-4)
    model_bench.check_repeats(columns, final)
    columns["v(ib)"][final[1023]] += 5e-5
    with pytest.raises(model_bench.BenchError):
        model_bench.check_repeats(columns, final)


def buffer_sweep(path, offset):
    """A buffer deck DC sweep in steps of 16 codes."""
    levels = 0.3 + np.arange(65) / 64
    np.savetxt(path, np.column_stack([levels, levels, levels + offset(levels)]),
               header="v(v-sweep) v(input) v(vout)", comments=" ")


def test_buffer_offsets_at_the_offset_codes(tmp_path):
    path = tmp_path / "buffer_dc.txt"
    buffer_sweep(path, lambda level: 2e-4 - 6e-4 * level + 1e-4 * level ** 2)
    offsets = model_bench.buffer_offsets(model_bench.read_table(path))
    for name, code in model_bench.OFFSET_CODES.items():
        level = 0.3 + code / 1024
        assert math.isclose(offsets[f"offset_{name}"], 2e-4 - 6e-4 * level + 1e-4 * level ** 2, abs_tol=1e-12)


def test_a_buffer_sweep_without_a_level_fails(tmp_path):
    path = tmp_path / "buffer_dc.txt"
    buffer_sweep(path, lambda level: 0.0 * level)
    columns = model_bench.read_table(path)
    keep = np.abs(columns["v(input)"] - 0.8) > 1e-6
    with pytest.raises(model_bench.BenchError):
        model_bench.buffer_offsets({name: values[keep] for name, values in columns.items()})


def test_buffer_time_constant(tmp_path):
    time = np.arange(0, 6e-6, 2e-9)
    tau = 150e-9
    source = np.where(time < 1e-6, 0.8, 0.81)
    output = source + 2e-4
    after = time >= 1e-6
    output[after] = 0.8 + 2e-4 + 0.01 * (1 - np.exp(-(time[after] - 1e-6) / tau))
    path = tmp_path / "buffer.txt"
    np.savetxt(path, np.column_stack([time, source, output]), header="time v(input) v(vout)", comments=" ")
    found = model_bench.time_constant(model_bench.read_table(path))
    assert math.isclose(found, tau, rel_tol=0.02)


def test_a_buffer_that_does_not_follow_fails(tmp_path):
    time = np.arange(0, 6e-6, 2e-9)
    source = np.where(time < 1e-6, 0.8, 0.81)
    path = tmp_path / "buffer.txt"
    np.savetxt(path, np.column_stack([time, source, np.full_like(time, 0.8)]), header="time v(input) v(vout)",
               comments=" ")
    with pytest.raises(model_bench.BenchError):
        model_bench.time_constant(model_bench.read_table(path))


def test_core_deck_carries_the_output_path_in_match_only():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    match = model_bench.core_deck(settings, "match")
    alone = model_bench.core_deck(settings, "inl")
    assert ".include " + str(model_bench.BENCHES / "model_output.sp") in match
    assert "model_output.sp\n" not in alone
    assert "foreach fine 0 31\n" in match and "foreach fine 0\n" in alone
    assert "set taps = ( 15 1 0 31 )\n" in match and "set taps = ( 31 30 23 15 7 0 )\n" in match
    assert "set taps = ( 0 31 )\n" in alone
    assert "xgate7 c7 ct on7 off7 " in match and "xgate7 c7 ct idle_on idle_off " in alone
    assert "alter vtap23 dc = 0" in match and "vtap23" not in alone
    assert "  if 1\n" in match and "  if 0\n" in alone and "  if 0\n" not in match


def test_unfilled_markers_are_refused(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.render(template, {"HEADER": "header.spice"})


def test_model_follows_its_equations(tmp_path):
    """Compile the Verilog-A model and sweep it against the equations above."""
    library = tmp_path / "tintap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "tintap.va"), "-o", str(library)], check=True,
                   capture_output=True)
    rng = np.random.default_rng(3)
    coarse = 0.002 * rng.standard_normal(UNITS)
    coarse -= coarse.mean()
    interp = 0.004 * rng.standard_normal(UNITS)
    interp -= interp.mean()
    values = {f"coarse_error{unit}": coarse[unit] for unit in range(UNITS)}
    values.update({f"interp_error{unit}": interp[unit] for unit in range(UNITS)})
    values.update({"span_error": -0.002, "offset_bottom": 3e-4, "offset_middle": 1e-4, "offset_top": -4e-4,
                   "tau": 2e-7, "switch_ohm": 6500.0,
                   "coarse_unit_ohm": 2010.0, "residual_bottom": 4e-9, "residual_middle": -2e-9,
                   "residual_top": 3e-9})
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    deck = model_bench.render(model_bench.BENCHES / "model_sweep.sp", {
        "HEADER": header, "LOGIC": 1.2, "VREFP": VREFP, "VREFN": VREFN,
        "PARAMETERS": model_bench.instance_lines(values)})
    deck = deck.replace(".control\n", f".control\npre_osdi {library}\n", 1)
    (tmp_path / "sweep.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True)
    volts = model_bench.read_table(tmp_path / "model.txt")["v(vout)"]
    expected = transfer(coarse, interp, -0.002, (3e-4, 1e-4, -4e-4), (4e-9, -2e-9, 3e-9), 2010.0, 6500.0)
    assert np.allclose(volts, expected, atol=1e-9)
