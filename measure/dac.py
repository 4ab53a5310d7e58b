"""Whole-circuit DAC measurement"""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(vout)", "v(cal_done)", "v(clk)", "v(reset_n)"] + \
    [f"v(code{k})" for k in range(10)] + ["i(vdd)"]
FULL_SCALE = 1023
BOUNDARIES = {"bottom": (31, 32), "middle": (511, 512), "top": (991, 992)}
SETTLE_WINDOW = 0.5e-6
CURRENT_WINDOW = 2e-6


class MeasurementError(Exception):
    pass


def load(path, names=COLUMNS):
    """Read a wrdata file with vector names into a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    if header != names:
        raise MeasurementError(f"{path} has columns {header}, expected {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} has an unreadable line: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path} holds a non-finite value or time running back")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, threshold, rising=True):
    """Return the interpolated times where signal crosses threshold."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, end):
    """Time-weighted mean of signal over [start, end]."""
    if end <= start:
        raise MeasurementError(f"empty averaging window {start} to {end}")
    grid = np.linspace(start, end, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def code_segments(columns):
    """Split the run after CAL_DONE into (code, start, end) holds of the selects."""
    time = columns["time"]
    threshold = 0.5 * np.max(columns["v(clk)"])
    done = crossings(time, columns["v(cal_done)"], threshold)
    if len(done) != 1:
        raise MeasurementError(f"CAL_DONE rose {len(done)} times")
    edges = crossings(time, columns["v(clk)"], threshold)
    edges = edges[edges > done[0]]
    if len(edges) < 2:
        raise MeasurementError("no clock edges after CAL_DONE")
    bits = np.array([np.interp(edges, time, columns[f"v(code{k})"]) > threshold
                     for k in range(10)])
    codes = (bits * (1 << np.arange(10))[:, None]).sum(axis=0)
    starts = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1))
    ends = list(edges[starts[1:]]) + [time[-1]]
    return [(int(codes[s]), float(edges[s]), float(e)) for s, e in zip(starts, ends)]


def settled_values(columns, segments):
    """Final output of the last hold of each code."""
    values = {}
    for code, start, end in segments:
        values[code] = window_mean(columns["time"], columns["v(vout)"], end - SETTLE_WINDOW, end)
    return values


def lsb_volts(values):
    for code in (0, FULL_SCALE):
        if code not in values:
            raise MeasurementError(f"code {code} was never held")
    lsb = (values[FULL_SCALE] - values[0]) / FULL_SCALE
    if lsb <= 0:
        raise MeasurementError(f"the output falls from code 0 to {FULL_SCALE}")
    return lsb


def endpoint_errors(values):
    """Error of each held code against the end-point line, in LSB."""
    lsb = lsb_volts(values)
    return {code: (volts - values[0] - code * lsb) / lsb
            for code, volts in sorted(values.items()) if code not in (0, FULL_SCALE)}


def boundary_dnl(values):
    lsb = lsb_volts(values)
    result = {}
    for name, (low, high) in BOUNDARIES.items():
        if low not in values or high not in values:
            raise MeasurementError(f"boundary {low} to {high} was not held")
        result[name] = (values[high] - values[low]) / lsb - 1
    return result


def settle_time(time, signal, start, end, final, tolerance):
    """Time from start until signal stays within tolerance of final."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"no samples from {start} to {end}")
    window_time = time[inside]
    outside = np.abs(signal[inside] - final) > tolerance
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(window_time) - 1:
        raise MeasurementError(f"the output never settles between {start} and {end}")
    return float(window_time[last + 1] - start)


def step_settling(columns, segments, values):
    """Settling of the full-scale steps, rising and falling."""
    tolerance = 0.5 * lsb_volts(values)
    time, vout = columns["time"], columns["v(vout)"]
    result = {}
    for previous, current in zip(segments, segments[1:]):
        pair = (previous[0], current[0])
        if pair in ((0, FULL_SCALE), (FULL_SCALE, 0)):
            final = window_mean(time, vout, current[2] - SETTLE_WINDOW, current[2])
            direction = "rising" if pair[1] == FULL_SCALE else "falling"
            result[direction] = settle_time(time, vout, current[1], current[2], final, tolerance)
    for direction in ("rising", "falling"):
        if direction not in result:
            raise MeasurementError(f"no {direction} full-scale step was held")
    return result


def ready_cycles(columns, segments, values):
    """Clock periods from reset release until CAL_DONE and a settled output."""
    time = columns["time"]
    threshold = 0.5 * np.max(columns["v(clk)"])
    release = crossings(time, columns["v(reset_n)"], threshold)
    if len(release) != 1:
        raise MeasurementError(f"RESET_N rose {len(release)} times")
    edges = crossings(time, columns["v(clk)"], threshold)
    period = float(np.median(np.diff(edges)))
    code, start, end = segments[0]
    final = window_mean(time, columns["v(vout)"], end - SETTLE_WINDOW, end)
    settled = start + settle_time(time, columns["v(vout)"], start, end, final,
                                  0.5 * lsb_volts(values))
    return (settled - release[0]) / period


def supply_current(columns, segments, code=512):
    """Mean VDD current over the end of the mid-scale hold, in amperes."""
    holds = [segment for segment in segments if segment[0] == code]
    if not holds:
        raise MeasurementError(f"code {code} was never held")
    _, _, end = holds[-1]
    return -window_mean(columns["time"], columns["i(vdd)"], end - CURRENT_WINDOW, end)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"dac: reading {folder / 'dac.txt'}")
    columns = load(folder / "dac.txt")
    segments = code_segments(columns)
    values = settled_values(columns, segments)
    for code, start, _ in segments:
        print(f"dac: code {code} from {start * 1e6:.2f} us")
    with (folder / "transfer.csv").open("w") as handle:
        handle.write("code,vout_v\n")
        for code, volts in sorted(values.items()):
            handle.write(f"{code},{volts:.7f}\n")
            print(f"dac: code {code} settles at {volts:.6f} V")

    for code, error in endpoint_errors(values).items():
        print(f"dac: end-point error at code {code}")
        print(f"endpoint_error_lsb = {error:.4f}")
    for name, dnl in boundary_dnl(values).items():
        print(f"dnl_{name}_lsb = {dnl:.4f}")
    print(f"ready_cycles = {ready_cycles(columns, segments, values):.2f}")
    for direction, seconds in step_settling(columns, segments, values).items():
        print(f"dac: {direction} full-scale step")
        print(f"settle_us = {seconds * 1e6:.3f}")
    print(f"idd_ua = {supply_current(columns, segments) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac: measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
