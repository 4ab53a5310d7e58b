"""Calibration and step plot tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))
import dac  # noqa: E402
import plot_calibration  # noqa: E402
import plot_step  # noqa: E402

LOGIC = 1.2


def trace(codes):
    """Calibration trace with one trim code a microsecond."""
    time = np.arange(len(codes) * 10) * 1e-7
    columns = {"time": time}
    held = np.repeat(codes, 10)
    for bit in range(5):
        columns[f"v(trim{bit})"] = np.where((held >> bit) & 1, LOGIC, 0.0)
    columns["v(cal_done)"] = np.where(time > time[-1] - 1e-6, LOGIC, 0.0)
    for name in ("v(comparator_out)", "v(latch)", "v(run)"):
        columns[name] = np.zeros_like(time)
    columns["v(xdac.ib)"] = np.full_like(time, 0.8)
    columns["v(xdac.xcore.ct)"] = np.full_like(time, 0.8)
    return columns


def write(path, columns):
    data = np.column_stack([columns[name] for name in plot_calibration.COLUMNS])
    header = " ".join(plot_calibration.COLUMNS)
    np.savetxt(path, data, header=header, comments="")
    return path


# Read trim codes with trim4 as the MSB
def test_trim_codes_follow_the_search():
    search = [16, 24, 20, 18, 17, 16]
    columns = trace(search)
    codes = plot_calibration.trim_codes(columns, LOGIC / 2)
    changes = plot_calibration.code_changes(columns["time"], codes)
    print(f"changes {changes}")
    assert [code for _, code in changes] == search[1:]
    assert changes[0][0] == pytest.approx(1e-6)


def test_single_bits_give_their_weights():
    weights = [1, 2, 4, 8, 16]
    codes = plot_calibration.trim_codes(trace(weights), LOGIC / 2)
    assert list(codes[::10]) == weights


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "calibration.txt", trace([16, 24]))
    columns = plot_calibration.load(path)
    assert list(plot_calibration.trim_codes(columns, LOGIC / 2)[::10]) == [16, 24]


# Refuse missing and garbled traces
def test_missing_trace_fails(tmp_path):
    with pytest.raises(dac.MeasurementError):
        plot_calibration.load(tmp_path / "calibration.txt")


def test_swapped_columns_fail(tmp_path):
    path = write(tmp_path / "calibration.txt", trace([16, 24]))
    text = path.read_text().replace("v(trim0) v(trim1)", "v(trim1) v(trim0)", 1)
    path.write_text(text)
    with pytest.raises(dac.MeasurementError):
        plot_calibration.load(path)


@pytest.mark.parametrize("damage", ["short", "word", "nan", "backwards"])
def test_garbled_trace_fails(tmp_path, damage):
    path = write(tmp_path / "calibration.txt", trace([16, 24]))
    lines = path.read_text().splitlines()
    if damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "high", 1)
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dac.MeasurementError):
        plot_calibration.load(path)


# Find both full-scale steps in either order
def test_full_scale_steps_in_either_order():
    segments = [(0, 10e-6, 16e-6), (1023, 16e-6, 24e-6), (0, 24e-6, 32e-6), (512, 32e-6, 38e-6)]
    steps = plot_step.full_scale_steps(segments)
    assert steps == {"rising": (16e-6, 24e-6), "falling": (24e-6, 32e-6)}
    swapped = [(1023, 10e-6, 16e-6), (0, 16e-6, 24e-6), (1023, 24e-6, 32e-6)]
    steps = plot_step.full_scale_steps(swapped)
    assert steps == {"falling": (16e-6, 24e-6), "rising": (24e-6, 32e-6)}


def test_missing_step_fails():
    with pytest.raises(dac.MeasurementError):
        plot_step.full_scale_steps([(0, 0.0, 6e-6), (1023, 6e-6, 12e-6), (512, 12e-6, 18e-6)])
