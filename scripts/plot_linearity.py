#!/usr/bin/env python3
"""INL and DNL plot over all codes"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CODES = 1024
INL_LIMIT = 1.0


class SweepError(Exception):
    pass


def load(path):
    """Read a sweep: a code column, then one output voltage column per seed.

    Lines that begin with # are comments. Returns the seed names and an array
    of shape (seeds, codes)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise SweepError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header[0] != "code" or len(header) < 2 or any(not name for name in header[1:]):
        raise SweepError(f"{path} has the header {lines[0]!r}, expected code and one column per seed")
    if len(set(header[1:])) != len(header) - 1:
        raise SweepError(f"{path} names a seed twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SweepError(f"{path} line {number} is unreadable: {error}") from error
    data = np.array(rows)
    if data.shape[0] != CODES or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise SweepError(f"{path} must hold codes 0 to {CODES - 1} in order, once each")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds a non-finite voltage")
    return header[1:], data[:, 1:].T


def linearity(volts):
    """End-point INL and DNL in LSB for each seed, and the smallest step.

    volts has shape (seeds, codes). DNL[k] belongs to the step from code k to
    k + 1."""
    volts = np.atleast_2d(volts)
    lsb = (volts[:, -1] - volts[:, 0]) / (volts.shape[1] - 1)
    if np.any(lsb <= 0):
        raise SweepError("the output falls from the first code to the last")
    codes = np.arange(volts.shape[1])
    inl = (volts - volts[:, :1] - codes * lsb[:, None]) / lsb[:, None]
    steps = np.diff(volts, axis=1) / lsb[:, None]
    return inl, steps - 1, steps.min(axis=1)


def worst(values):
    """Index of the value farthest from zero."""
    return int(np.argmax(np.abs(values)))


def summary(names, inl, smallest):
    """Worst INL over all seeds as (seed, code, value), and the smallest step as (seed, value)."""
    seed = int(np.argmax(np.abs(inl).max(axis=1)))
    code = worst(inl[seed])
    lowest = int(np.argmin(smallest))
    return (names[seed], code, float(inl[seed, code])), (names[lowest], float(smallest[lowest]))


def main():
    parser = argparse.ArgumentParser(description="INL and DNL over all codes from a sweep over seeds")
    parser.add_argument("sweep", type=Path, help="CSV with a code column and one voltage column per seed")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--title", required=True, help="what the sweep is, with its corner and run")
    arguments = parser.parse_args()

    print(f"plot_linearity: reading {arguments.sweep}")
    try:
        names, volts = load(arguments.sweep)
        inl, dnl, smallest = linearity(volts)
    except SweepError as error:
        sys.exit(f"plot_linearity: {error}")

    # Report each seed
    for index, name in enumerate(names):
        inl_code, dnl_code = worst(inl[index]), worst(dnl[index])
        print(f"plot_linearity: {name}: INL {inl[index, inl_code]:+.4f} LSB at code {inl_code}, "
              f"DNL {dnl[index, dnl_code]:+.4f} LSB at code {dnl_code} to {dnl_code + 1}, "
              f"smallest step {smallest[index]:.4f} LSB")
    (inl_seed, inl_code, inl_value), (step_seed, step_value) = summary(names, inl, smallest)
    print(f"plot_linearity: worst INL {inl_value:+.4f} LSB at code {inl_code} in {inl_seed}, "
          f"smallest step {step_value:.4f} LSB in {step_seed}")

    # Draw every seed
    codes = np.arange(volts.shape[1])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for index in range(len(names)):
        upper.plot(codes, inl[index], linewidth=0.6, alpha=0.6)
        lower.plot(codes[:-1], dnl[index], linewidth=0.6, alpha=0.6)
    upper.axhline(INL_LIMIT, color="red", linestyle="--")
    upper.axhline(-INL_LIMIT, color="red", linestyle="--")
    upper.set_ylabel("INL (LSB)")
    upper.grid(True)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("Code")
    lower.grid(True)
    figure.suptitle(f"{arguments.title}, {len(names)} seeds")
    figure.tight_layout()
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.target, dpi=80)
    print(f"plot_linearity: wrote {arguments.target}")


if __name__ == "__main__":
    main()
