"""Background recalibration measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import background  # noqa: E402

LOGIC = 1.2
STEP = 20e-9
REFERENCE_RISE = 10e-6
RESIDUAL_TAU = 2e-6
OUTPUT_TAU = 0.5e-6
FRAMES = [(30.75e-6, 50.75e-6), (55.75e-6, 75.75e-6)]
END = 87.75e-6


def synthetic(finish=1, residual_after=2e-9, trim_before=5, trim_after=17, code_volts=1.3,
              end=END):
    """Bench trace: a spoiled trim, VREFP rising, two frames and one finished search."""
    time = np.arange(0, end + STEP / 2, STEP)
    columns = {"time": time}
    columns["v(clk)"] = np.where(np.mod(time - 0.25e-6, 1e-6) < 0.5e-6, LOGIC, 0.0)
    columns["v(cal_done)"] = np.full_like(time, LOGIC)
    columns["v(vrefn)"] = np.full_like(time, 0.3)
    columns["v(vrefp)"] = 0.3 + np.clip((time - REFERENCE_RISE) / 1e-6 + 0.5, 0, 1)

    # Settle the residual after VREFP, then step it when the search ends
    since = np.clip(time - REFERENCE_RISE, 0, None)
    residual = 20e-9 + 30e-9 * np.exp(-since / RESIDUAL_TAU)
    residual = np.where(time < REFERENCE_RISE, 0.0, residual)
    done = FRAMES[finish][0] + 19.5e-6
    columns["residual"] = np.where(time > done, residual_after, residual)
    columns["span"] = np.full_like(time, 31e-3)

    # Hold IDLE high in each frame; the centring leg is off in a frame until the search ends
    idle = np.zeros_like(time)
    centre = np.full_like(time, LOGIC)
    for index, (rise, fall) in enumerate(FRAMES):
        inside = (time >= rise) & (time < fall)
        idle[inside] = LOGIC
        off = (time >= rise + 0.5e-6) & (time < fall + 0.5e-6)
        if index == finish:
            off &= time < done
        centre[off] = 0.0
    columns["v(idle)"] = idle
    columns["v(centre)"] = centre
    columns["v(bias_enable)"] = LOGIC - centre

    # Carry the spoiled trim until the search ends
    trim = np.where(time > done, trim_after, trim_before)
    for bit in range(5):
        columns[f"v(trim{bit})"] = np.where((trim >> bit) & 1, LOGIC, 0.0)

    # Move VOUT from tap 16 to the code after the last frame
    fall = FRAMES[-1][1]
    columns["v(vout)"] = np.where(
        time < fall, 0.8, code_volts + (0.8 - code_volts) * np.exp(-(time - fall) / OUTPUT_TAU))
    return columns


def write(path, columns):
    data = np.column_stack([columns[name] for name in background.COLUMNS])
    np.savetxt(path, data, header=" ".join(background.COLUMNS), comments="")
    return path


def test_known_answer(tmp_path):
    result = background.measure(background.load(write(tmp_path / "background.txt", synthetic())))
    lsb = 1.0 / 1024
    expected_settle = OUTPUT_TAU * math.log(0.5 / (0.5 * lsb))
    assert result["settle"] == pytest.approx(expected_settle, abs=0.05e-6)
    assert result["residual"] == pytest.approx(2e-9, abs=0.01e-9)
    assert result["trim_before"] == 5
    assert result["trim_after"] == 17
    assert result["finished_frame"] == 2
    expected_reference = RESIDUAL_TAU * math.log(30e-9 / 0.5e-9)
    assert result["reference_settle"] == pytest.approx(expected_reference, abs=0.1e-6)


def test_negative_residual_and_falling_output(tmp_path):
    columns = synthetic(residual_after=-3e-9, trim_before=30, trim_after=2, code_volts=0.3)
    result = background.measure(background.load(write(tmp_path / "background.txt", columns)))
    assert result["residual"] == pytest.approx(-3e-9, abs=0.01e-9)
    assert result["trim_before"] == 30
    assert result["trim_after"] == 2
    assert result["settle"] == pytest.approx(OUTPUT_TAU * math.log(1024), abs=0.05e-6)


def test_search_ending_in_the_first_frame_is_refused_with_a_later_frame(tmp_path):
    # The measured frame must be the last one: IDLE rising again would spoil the reading
    columns = synthetic(finish=0)
    with pytest.raises(background.MeasurementError, match="rose again"):
        background.measure(columns)


def test_no_finished_search_fails():
    columns = synthetic()
    columns["v(centre)"] = np.where(columns["v(idle)"] > 0.6, 0.0, LOGIC)
    with pytest.raises(background.MeasurementError, match="no background search"):
        background.measure(columns)


def test_output_that_does_not_move_fails():
    with pytest.raises(background.MeasurementError, match="moved"):
        background.measure(synthetic(code_volts=0.8))


def test_short_run_fails():
    with pytest.raises(background.MeasurementError, match="ends"):
        background.measure(synthetic(end=FRAMES[-1][1] + 5e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(background.MeasurementError, match="missing"):
        background.load(tmp_path / "background.txt")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "background.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[40] = "garbled line"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(background.MeasurementError, match="unreadable"):
        background.load(path)


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "background.txt", synthetic())
    text = path.read_text().replace("residual", "current", 1)
    path.write_text(text)
    with pytest.raises(background.MeasurementError, match="columns"):
        background.load(path)
