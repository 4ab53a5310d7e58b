#!/usr/bin/env python3
"""Background recalibration plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import background  # noqa: E402
from dac import MeasurementError, crossings  # noqa: E402

BEFORE_CYCLES = 5


def main(folder, target):
    folder = Path(folder)
    print(f"plot_background: reading {folder / 'background.txt'}")
    columns = background.load(folder / "background.txt")
    time = columns["time"]
    threshold = background.logic_threshold(columns)
    spans = background.frames(columns)
    finished = background.finished_frame(columns, spans)
    edges = crossings(time, columns["v(clk)"], threshold)
    if len(edges) < 3:
        raise MeasurementError("fewer than three clock edges")
    period = float(np.median(np.diff(edges)))
    start = spans[0][0]
    print(f"plot_background: {len(spans)} frames from {start * 1e6:.2f} us, "
          f"a search ended in frame {finished + 1}")

    # Keep the frames and the end of the run
    inside = time >= start - BEFORE_CYCLES * period
    cycles = (time[inside] - start) / period
    codes = background.trim_codes(columns)[inside]
    trial = columns["v(centre)"][inside] < threshold
    applied = np.where(trial, np.nan, codes)
    shadow = np.where(trial, codes, np.nan)

    # Draw the trim code and the logic inputs and outputs
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [2, 1]})
    axes[0].step(cycles, applied, where="post", label="applied trim (centring leg on)")
    axes[0].step(cycles, shadow, where="post", linestyle="--",
                 label="trial code of the search (centring leg off)")
    axes[0].set_ylim(-1, 32)
    axes[0].set_yticks(range(0, 32, 4))
    axes[0].set_ylabel("Trim code on the sink")
    axes[0].legend(loc="upper right", fontsize="small")
    axes[1].plot(cycles, columns["v(idle)"][inside], label="IDLE")
    axes[1].plot(cycles, columns["v(bias_enable)"][inside], linestyle="--",
                 label="comparator bias")
    axes[1].set_ylabel("Logic (V)")
    axes[1].set_xlabel("Clock cycles since the first idle frame")
    axes[1].legend(loc="center right", fontsize="small")
    for axis in axes:
        axis.grid(True)
    figure.suptitle("Background search after a spoiled start-up, tt, whole circuit")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_background: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_background.py BACKGROUND_RUN_FOLDER PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        raise SystemExit(f"plot_background: {error}")
