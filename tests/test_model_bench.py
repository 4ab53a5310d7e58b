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


def transfer(coarse=None, interp=None, span_error=0.0, offset=0.0, residuals=(0.0, 0.0, 0.0),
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
    return taps + residual * switch_ohm + span * interp_weights[codes % 32] / interp_weights[-1] + offset


def core_columns(resistances, interp_steps, residuals, tap_gds, run_gds, current=15.6e-6):
    """A core deck table with one point per tap after calibration: 0, 1, 15, 16, 30, 31."""
    taps = (0, 1, 15, 16, 30, 31)
    columns = {}
    for tap_index, tap in enumerate(taps):
        residual = residuals[tap]
        # Units below the selected tap carry the residual as well
        currents = np.array([current + (residual if unit < tap else 0.0) for unit in range(UNITS)])
        volts = VREFN + np.concatenate([[0.0], np.cumsum(resistances * currents)])
        bottom = volts[tap] + residual * (1 / tap_gds + 1 / run_gds)
        interp = bottom + np.concatenate([[0.0], np.cumsum(interp_steps)])
        row = {"v(vrefn)": volts[0], "v(vrefp)": volts[-1], "v(ib)": bottom, "v(ct)": volts[tap],
               "v(top)": interp[-1], "v(x)": volts[-1]}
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
            columns.setdefault(name, np.zeros(len(taps)))[tap_index] = value
    return columns, {tap: index for index, tap in enumerate(taps)}


def test_unit_errors_are_against_the_mean():
    errors = model_bench.unit_errors([1.0, 1.0, 1.0, 1.02])
    assert np.isclose(errors.sum(), 0.0)
    assert np.isclose(errors[3], 1.02 / 1.005 - 1)
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_errors([1.0, -1.0])


def test_ideal_transfer_has_no_error():
    inl, step, dnl = model_bench.model_figures(transfer(), VREFP, VREFN)
    assert abs(inl) < 1e-9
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
    assert math.isclose(inl, -0.4, abs_tol=1e-3)
    assert math.isclose(step, 0.6, abs_tol=1e-3)


def test_a_short_sweep_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(transfer()[:1000], VREFP, VREFN)


def test_points_are_read_from_the_core_log():
    lines = (CASES / "model_core.log").read_text().splitlines()
    search, final, trim = model_bench.read_points(lines)
    assert search == [(0, 16), (16, 24), (60, 20), (104, 18), (148, 17)]
    assert final == {16: 192, 15: 196, 1: 212, 0: 216, 30: 232, 31: 236}
    assert trim == 16


def test_a_log_without_a_tap_fails():
    lines = [line for line in (CASES / "model_core.log").read_text().splitlines() if "tap 30" not in line]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(lines)


def test_parameters_come_back_from_a_core_table():
    rng = np.random.default_rng(7)
    resistances = 2000.0 * (1 + 0.001 * rng.standard_normal(UNITS))
    interp_steps = 0.0305 / 32 * (1 + 0.003 * rng.standard_normal(UNITS))
    residuals = {0: 2.0e-9, 1: 1.98e-9, 15: 1.9e-9, 16: 1.88e-9, 30: 1.7e-9, 31: 1.69e-9}
    columns, final = core_columns(resistances, interp_steps, residuals, tap_gds=1 / 3000, run_gds=1 / 3500)
    values = model_bench.parameters(columns, final)
    expected = resistances / resistances.mean() - 1
    assert np.allclose([values[f"coarse_error{unit}"] for unit in range(UNITS)], expected, atol=1e-9)
    assert np.allclose([values[f"interp_error{unit}"] for unit in range(UNITS)],
                       interp_steps / interp_steps.mean() - 1, atol=1e-9)
    step = (columns["v(vrefp)"][final[16]] - columns["v(vrefn)"][final[16]]) / UNITS
    assert math.isclose(values["span_error"], interp_steps.sum() / step - 1, abs_tol=1e-9)
    assert math.isclose(values["switch_ohm"], 6500.0, rel_tol=1e-9)
    assert math.isclose(values["coarse_unit_ohm"], resistances.mean(), rel_tol=1e-9)
    assert math.isclose(values["residual_bottom"], 2.0e-9, rel_tol=1e-9)
    assert math.isclose(values["residual_middle"], 1.88e-9, rel_tol=1e-9)
    assert math.isclose(values["residual_top"], 1.69e-9, rel_tol=1e-9)


def test_transistor_dnl_takes_ib_against_the_last_interpolator_tap():
    resistances = np.full(UNITS, 2000.0)
    resistances[15] *= 1.002
    interp_steps = np.full(UNITS, 0.0305 / 32)
    residuals = dict.fromkeys((0, 1, 15, 16, 30, 31), 0.0)
    columns, final = core_columns(resistances, interp_steps, residuals, tap_gds=1e-4, run_gds=1e-4)
    dnl = model_bench.transistor_dnl(columns, final)
    lsb = (columns["v(vrefp)"][0] - columns["v(vrefn)"][0]) / 1024
    span = interp_steps[:31].sum()
    step = resistances[15] * 15.6e-6
    assert math.isclose(dnl["middle"], (step - span) / lsb - 1, abs_tol=1e-9)


def test_buffer_offset_and_time_constant(tmp_path):
    time = np.arange(0, 6e-6, 2e-9)
    tau = 150e-9
    source = np.where(time < 1e-6, 0.8, 0.81)
    output = source + 2e-4
    after = time >= 1e-6
    output[after] = 0.8 + 2e-4 + 0.01 * (1 - np.exp(-(time[after] - 1e-6) / tau))
    path = tmp_path / "buffer.txt"
    np.savetxt(path, np.column_stack([time, source, output]), header="time v(input) v(vout)", comments=" ")
    offset, found = model_bench.buffer_figures(model_bench.read_table(path))
    assert math.isclose(offset, 2e-4, rel_tol=1e-6)
    assert math.isclose(found, tau, rel_tol=0.02)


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
    values.update({"span_error": -0.002, "offset": 3e-4, "tau": 2e-7, "switch_ohm": 6500.0,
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
    expected = transfer(coarse, interp, -0.002, 3e-4, (4e-9, -2e-9, 3e-9), 2010.0, 6500.0)
    assert np.allclose(volts, expected, atol=1e-9)
