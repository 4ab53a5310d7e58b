"""Background recalibration measurement"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
from dac import MeasurementError, crossings, settle_time, window_mean  # noqa: E402

COLUMNS = ["time", "v(vout)", "v(idle)", "v(clk)", "v(cal_done)"] + \
    [f"v(trim{bit})" for bit in range(5)] + \
    ["v(centre)", "v(bias_enable)", "v(vrefp)", "v(vrefn)", "residual", "span"]
SETTLE_WINDOW = 0.5e-6
RESIDUAL_WINDOW = 1e-6
TAP_WAIT = 10e-6            # select change to residual read, as the residual bench waits
MOVE_LSB = 8                # VOUT must move this far after the frame
REFERENCE_TOLERANCE = 0.5e-9  # an eighth of a trim step


def load(path):
    """Read the background bench's wrdata file into a dict of columns."""
    return dac.load(path, COLUMNS)


def logic_threshold(columns):
    return 0.5 * float(np.max(columns["v(clk)"]))


def trim_codes(columns):
    """Trim code that the sink carries at each time point, trim4 the MSB."""
    threshold = logic_threshold(columns)
    code = np.zeros(len(columns["time"]), dtype=int)
    for bit in range(5):
        code += (columns[f"v(trim{bit})"] > threshold).astype(int) << bit
    return code


def frames(columns):
    """IDLE frames as (rise, fall) times."""
    time, idle = columns["time"], columns["v(idle)"]
    threshold = logic_threshold(columns)
    rises = crossings(time, idle, threshold)
    falls = crossings(time, idle, threshold, rising=False)
    if len(rises) == 0 or len(rises) != len(falls) or np.any(falls <= rises):
        raise MeasurementError(f"IDLE rose {len(rises)} times and fell {len(falls)} times")
    return list(zip(rises, falls))


def finished_frame(columns, spans):
    """Index of the first frame in which the centring leg came on: a search ended."""
    threshold = logic_threshold(columns)
    centre_on = crossings(columns["time"], columns["v(centre)"], threshold)
    for index, (rise, fall) in enumerate(spans):
        if np.any((centre_on > rise) & (centre_on < fall)):
            return index
    raise MeasurementError("no background search ended inside a frame")


def code_at(columns, codes, moment):
    return int(codes[np.searchsorted(columns["time"], moment, side="right") - 1])


def reference_settling(columns, first_rise):
    """Time from VREFP crossing its midpoint until the residual stays within
    an eighth of a trim step of its value just before the first frame."""
    time = columns["time"]
    vrefp, vrefn = columns["v(vrefp)"], columns["v(vrefn)"]
    high = float(np.max(vrefp))
    middle = 0.5 * (high + float(np.min(vrefp)))
    start = crossings(time, vrefp, middle)
    if len(start) != 1 or start[0] >= first_rise:
        raise MeasurementError(f"VREFP rose {len(start)} times before the first frame")
    if high - float(np.max(vrefn)) < 0.5:
        raise MeasurementError("VREFP never rose above VREFN")
    final = window_mean(time, columns["residual"], first_rise - RESIDUAL_WINDOW, first_rise)
    return settle_time(time, columns["residual"], start[0], first_rise, final,
                       REFERENCE_TOLERANCE), start[0]


def measure(columns):
    """Trims, residual and output settling around the first finished search."""
    time = columns["time"]
    spans = frames(columns)
    codes = trim_codes(columns)
    index = finished_frame(columns, spans)
    fall = spans[index][1]
    end = float(time[-1])
    if end - fall < TAP_WAIT + RESIDUAL_WINDOW:
        raise MeasurementError(f"the run ends {(end - fall) * 1e6:.2f} us after IDLE fell")
    if index + 1 < len(spans):
        raise MeasurementError(f"IDLE rose again after the frame in which the search ended")

    # Read the output against its final value at the code
    final = window_mean(time, columns["v(vout)"], end - SETTLE_WINDOW, end)
    lsb = window_mean(time, columns["v(vrefp)"] - columns["v(vrefn)"], end - SETTLE_WINDOW, end) / 1024
    moved = abs(float(np.interp(fall, time, columns["v(vout)"])) - final) / lsb
    if moved < MOVE_LSB:
        raise MeasurementError(f"VOUT moved {moved:.1f} LSB after the frame, under {MOVE_LSB}")
    settle = settle_time(time, columns["v(vout)"], fall, end, final, 0.5 * lsb)

    residual = window_mean(time, columns["residual"], end - RESIDUAL_WINDOW, end)
    reference, reference_rise = reference_settling(columns, spans[0][0])
    return {
        "frames": len(spans),
        "finished_frame": index + 1,
        "fall": fall,
        "trim_before": code_at(columns, codes, spans[0][0]),
        "trim_after": code_at(columns, codes, end),
        "moved_lsb": moved,
        "settle": settle,
        "residual": residual,
        "reference_rise": reference_rise,
        "reference_settle": reference,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"background: reading {folder / 'background.txt'}")
    result = measure(load(folder / "background.txt"))
    print(f"background: VREFP rose at {result['reference_rise'] * 1e6:.2f} us; the residual "
          f"was within 0.5 nA of its value before the first frame "
          f"{result['reference_settle'] * 1e6:.2f} us later")
    print(f"reference_settle_us = {result['reference_settle'] * 1e6:.3f}")
    print(f"background: {result['frames']} frames, a search ended in frame "
          f"{result['finished_frame']}, IDLE fell at {result['fall'] * 1e6:.2f} us")
    print(f"trim_before = {result['trim_before']}")
    print(f"trim_after = {result['trim_after']}")
    print(f"background: residual after the search, at the code's tap")
    print(f"residual_na = {result['residual'] * 1e9:.3f}")
    print(f"background: VOUT moved {result['moved_lsb']:.0f} LSB after IDLE fell")
    print(f"settle_us = {result['settle'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"background: measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
