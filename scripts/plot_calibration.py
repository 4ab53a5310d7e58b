#!/usr/bin/env python3
"""Calibration trace plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import dac  # noqa: E402

COLUMNS = ["time", "v(cal_done)"] + [f"v(trim{bit})" for bit in range(5)] + \
    ["v(comparator_out)", "v(latch)", "v(run)", "v(xdac.ib)", "v(xdac.xcore.ct)"]
BEFORE = 5e-6
AFTER = 5e-6


def load(path):
    """Read the calibration trace that the dac bench writes into a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise dac.MeasurementError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise dac.MeasurementError(f"{path} has columns {header}, expected {COLUMNS}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise dac.MeasurementError(f"{path} has an unreadable line: {error}") from error
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise dac.MeasurementError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise dac.MeasurementError(f"{path} holds a non-finite value or time running back")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def trim_codes(columns, threshold):
    """Trim code at each time point from the five trim bit voltages, trim4 the MSB."""
    code = np.zeros(len(columns["time"]), dtype=int)
    for bit in range(5):
        code += (columns[f"v(trim{bit})"] > threshold).astype(int) << bit
    return code


def code_changes(time, codes):
    """Times where the trim code changes, with the new code."""
    index = np.nonzero(np.diff(codes))[0] + 1
    return [(float(time[i]), int(codes[i])) for i in index]


def main(folder, target):
    folder = Path(folder)
    print(f"plot_calibration: reading {folder / 'calibration.txt'} and {folder / 'dac.txt'}")
    columns = load(folder / "calibration.txt")
    whole = dac.load(folder / "dac.txt")
    time = columns["time"]
    logic = float(np.max(whole["v(clk)"]))
    threshold = 0.5 * logic

    # Find the reset release and the end of calibration
    release = dac.crossings(whole["time"], whole["v(reset_n)"], threshold)
    done = dac.crossings(time, columns["v(cal_done)"], threshold)
    if len(release) != 1 or len(done) != 1:
        raise dac.MeasurementError(f"RESET_N rose {len(release)} times and CAL_DONE {len(done)} times")
    edges = dac.crossings(whole["time"], whole["v(clk)"], threshold)
    period = float(np.median(np.diff(edges)))
    cycles = (done[0] - release[0]) / period
    print(f"plot_calibration: reset released at {release[0] * 1e6:.2f} us, "
          f"CAL_DONE at {done[0] * 1e6:.2f} us, {cycles:.1f} cycles later")

    # Keep the window around calibration
    inside = (time >= release[0] - BEFORE) & (time <= done[0] + AFTER)
    since = (time[inside] - release[0]) / period
    codes = trim_codes(columns, threshold)
    for moment, code in code_changes(time[inside], codes[inside]):
        print(f"plot_calibration: trim code {code} from cycle {(moment - release[0]) / period:.1f}")
    sense = (columns["v(xdac.ib)"] - columns["v(xdac.xcore.ct)"]) * 1e3

    # Draw the four traces
    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    axes[0].step(since, codes[inside], where="post")
    axes[0].set_yticks(sorted(set(codes[inside])))
    axes[0].set_ylabel("Trim code")
    axes[1].plot(since, columns["v(comparator_out)"][inside])
    axes[1].set_ylabel("Comparator (V)")
    axes[2].plot(since, columns["v(latch)"][inside], label="latch")
    axes[2].plot(since, columns["v(run)"][inside], linestyle="--", label="run switch")
    axes[2].set_ylabel("Phase (V)")
    axes[2].legend(loc="center right", fontsize="small")
    # Scale to the sense phases, so that the switching kicks are clipped
    sensing = inside & (columns["v(run)"] < threshold) & (columns["v(latch)"] < threshold)
    if not np.any(sensing):
        raise dac.MeasurementError("the run switch never opened")
    span = 1.3 * np.max(np.abs(sense[sensing]))
    axes[3].plot(since, sense[inside])
    axes[3].set_ylim(-span, span)
    axes[3].set_ylabel("IB − CT (mV)")
    axes[3].set_xlabel("Clock cycles since the reset release")
    for axis in axes:
        axis.axvline(cycles, color="grey", linestyle=":")
        axis.grid(True)
    axes[0].annotate("CAL_DONE", (cycles, 0.5), xytext=(4, 0), textcoords="offset points",
                     xycoords=("data", "axes fraction"), fontsize="small")
    figure.suptitle("Calibration at tt, whole circuit with the extracted core")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_calibration: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_calibration.py DAC_RUN_FOLDER PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except dac.MeasurementError as error:
        raise SystemExit(f"plot_calibration: {error}")
