"""Whole-circuit measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import dac  # noqa: E402

PERIOD = 1e-6
LOGIC = 1.2
RELEASE = 10.3e-6
DONE = 86.2e-6
VREFN = 0.3
LSB = 1.0 / 1024
SCHEDULE = [(0, 700), (100.5e-6, 0), (106.5e-6, 1023), (114.5e-6, 0), (122.5e-6, 31),
            (128.5e-6, 32), (134.5e-6, 511), (140.5e-6, 512), (146.5e-6, 991),
            (152.5e-6, 992), (158.5e-6, 255), (164.5e-6, 767)]


def square(time, period, high):
    phase = np.mod(time, period) / period
    return np.where(phase < 0.5, high, 0.0)


def code_at(time):
    current = SCHEDULE[0][1]
    for start, code in SCHEDULE:
        if time >= start:
            current = code
    return current


def synthetic(errors=None, tau_rise=0.4e-6, tau_fall=0.4e-6, current=45e-6):
    """Ideal DAC with chosen code errors (LSB) and first-order steps."""
    errors = errors or {}
    level = {code: VREFN + (code + errors.get(code, 0.0)) * LSB for code in range(1024)}
    time = np.arange(0, 170e-6, 5e-9)
    clock = square(time, PERIOD, LOGIC)
    reset = np.where(time > RELEASE, LOGIC, 0.0)
    done = np.where(time > DONE, LOGIC, 0.0)
    codes = np.array([code_at(t) for t in time])
    bits = [np.where((codes >> k) & 1, LOGIC, 0.0) for k in range(10)]

    # Load the selects on each clock edge after calibration
    vout = np.empty_like(time)
    held, start, previous, tau = 512, 0.0, level[512], tau_rise
    for index, now in enumerate(time):
        if index and clock[index] > 0.6 >= clock[index - 1] and now > DONE:
            code = int(codes[index])
            if code != held:
                previous = vout[index - 1]
                tau = tau_rise if level[code] > previous else tau_fall
                held, start = code, now
        vout[index] = level[held] + (previous - level[held]) * math.exp(-(now - start) / tau)
    supply = np.full_like(time, -current)
    return np.column_stack([time, vout, done, clock, reset] + bits + [supply])


def write(path, data, header=None):
    header = header or " ".join(dac.COLUMNS)
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    path = tmp_path_factory.mktemp("clean") / "dac.txt"
    return dac.load(write(path, synthetic(errors={512: 0.3, 991: -0.2}, tau_rise=0.3e-6,
                                          tau_fall=0.6e-6)))


def test_segments_follow_the_schedule(clean):
    print("checking code holds")
    segments = dac.code_segments(clean)
    assert [code for code, _, _ in segments] == [700] + [code for _, code in SCHEDULE[1:]]
    assert segments[1][1] == pytest.approx(101e-6, abs=10e-9)


def test_endpoint_error_has_its_size_and_sign(clean):
    print("checking end-point errors")
    values = dac.settled_values(clean, dac.code_segments(clean))
    errors = dac.endpoint_errors(values)
    assert errors[512] == pytest.approx(0.3, abs=0.01)
    assert errors[991] == pytest.approx(-0.2, abs=0.01)
    assert errors[32] == pytest.approx(0.0, abs=0.01)


def test_boundary_dnl(clean):
    print("checking boundary DNL")
    values = dac.settled_values(clean, dac.code_segments(clean))
    dnl = dac.boundary_dnl(values)
    assert dnl["middle"] == pytest.approx(0.3, abs=0.01)
    assert dnl["top"] == pytest.approx(0.2, abs=0.01)
    assert dnl["bottom"] == pytest.approx(0.0, abs=0.01)


def test_settling_keeps_each_direction(clean):
    print("checking rising and falling settling")
    segments = dac.code_segments(clean)
    values = dac.settled_values(clean, segments)
    settle = dac.step_settling(clean, segments, values)
    expected = math.log(1.0 / (0.5 * LSB))
    assert settle["rising"] == pytest.approx(0.3e-6 * expected, rel=0.03)
    assert settle["falling"] == pytest.approx(0.6e-6 * expected, rel=0.03)


def test_settling_is_not_swapped(tmp_path):
    print("checking settling in the other order")
    columns = dac.load(write(tmp_path / "dac.txt", synthetic(tau_rise=0.6e-6, tau_fall=0.3e-6)))
    segments = dac.code_segments(columns)
    settle = dac.step_settling(columns, segments, dac.settled_values(columns, segments))
    assert settle["rising"] > 1.9 * settle["falling"]


def test_ready_cycles_count_from_release(clean):
    print("checking ready cycles")
    segments = dac.code_segments(clean)
    values = dac.settled_values(clean, segments)
    # Starts at tap 512 and settles to code 700 from the first edge after CAL_DONE
    step = (700 - 512) * LSB
    expected = (87e-6 + 0.3e-6 * math.log(step / (0.5 * LSB)) - RELEASE) / PERIOD
    assert dac.ready_cycles(clean, segments, values) == pytest.approx(expected, abs=0.05)


def test_supply_current_sign(tmp_path):
    print("checking supply current")
    columns = dac.load(write(tmp_path / "dac.txt", synthetic(current=42e-6)))
    assert dac.supply_current(columns, dac.code_segments(columns)) == pytest.approx(42e-6)


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    with pytest.raises(dac.MeasurementError):
        dac.load(tmp_path / "absent.txt")


def test_wrong_columns_fail(tmp_path):
    print("checking a wrong header")
    header = " ".join(dac.COLUMNS[:-1] + ["i(vlogic)"])
    with pytest.raises(dac.MeasurementError):
        dac.load(write(tmp_path / "dac.txt", synthetic(), header=header))


def test_garbled_line_fails(tmp_path):
    print("checking a garbled line")
    path = write(tmp_path / "dac.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dac.MeasurementError):
        dac.load(path)


def test_missing_full_scale_fails(tmp_path):
    print("checking a run that never holds full scale")
    data = synthetic()
    columns = dac.load(write(tmp_path / "dac.txt", data))
    segments = [segment for segment in dac.code_segments(columns) if segment[0] != 1023]
    with pytest.raises(dac.MeasurementError):
        dac.endpoint_errors(dac.settled_values(columns, segments))
