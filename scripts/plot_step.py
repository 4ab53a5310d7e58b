#!/usr/bin/env python3
"""Full-scale step plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import dac  # noqa: E402

WINDOW = 6e-6
ZOOM_LSB = 4


def full_scale_steps(segments):
    """Start and end of the holds that follow a step between code 0 and full scale."""
    steps = {}
    for previous, current in zip(segments, segments[1:]):
        pair = (previous[0], current[0])
        if pair == (0, dac.FULL_SCALE):
            steps["rising"] = (current[1], current[2])
        elif pair == (dac.FULL_SCALE, 0):
            steps["falling"] = (current[1], current[2])
    for direction in ("rising", "falling"):
        if direction not in steps:
            raise dac.MeasurementError(f"no {direction} full-scale step was held")
    return steps


def main(folder, target):
    trace = Path(folder) / "dac.txt"
    print(f"plot_step: reading {trace}")
    columns = dac.load(trace)
    segments = dac.code_segments(columns)
    values = dac.settled_values(columns, segments)
    lsb = dac.lsb_volts(values)
    settling = dac.step_settling(columns, segments, values)
    steps = full_scale_steps(segments)
    time, vout = columns["time"], columns["v(vout)"]

    # Draw each step against the time since its clock edge
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for direction, (start, end) in steps.items():
        inside = (time >= start) & (time <= min(end, start + WINDOW))
        final = dac.window_mean(time, vout, end - dac.SETTLE_WINDOW, end)
        since = (time[inside] - start) * 1e6
        label = f"{direction}, settles in {settling[direction] * 1e6:.2f} us"
        upper.plot(since, vout[inside], label=label)
        lower.plot(since, (vout[inside] - final) / lsb, label=direction)
        print(f"plot_step: {direction} step from {start * 1e6:.2f} us, {label}")

    upper.set_ylabel("VOUT (V)")
    upper.legend(loc="center right")
    upper.grid(True)
    lower.axhline(0.5, color="red", linestyle="--")
    lower.axhline(-0.5, color="red", linestyle="--")
    lower.set_ylim(-ZOOM_LSB, ZOOM_LSB)
    lower.set_ylabel("Error from final (LSB)")
    lower.set_xlabel("Time since the clock edge (us)")
    lower.grid(True)
    figure.suptitle("Full-scale steps into 10 pF and 100 kohm, tt, extracted core")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_step: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_step.py DAC_RUN_FOLDER PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except dac.MeasurementError as error:
        raise SystemExit(f"plot_step: {error}")
