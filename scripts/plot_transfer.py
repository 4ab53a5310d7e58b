#!/usr/bin/env python3
"""Transfer curve plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    print(f"plot: reading {source}")
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size < 3:
        raise SystemExit(f"plot: {source} holds {data.size} codes")
    codes, volts = data["code"], data["vout_v"]
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    error = (volts - volts[0] - (codes - codes[0]) * lsb) / lsb

    # Draw output and end-point error
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(codes, volts, "o-")
    upper.set_ylabel("VOUT (V)")
    upper.grid(True)
    lower.plot(codes, error, "o-")
    lower.axhline(1, color="red", linestyle="--")
    lower.axhline(-1, color="red", linestyle="--")
    lower.set_ylabel("End-point error (LSB)")
    lower.set_xlabel("Code")
    lower.grid(True)
    figure.suptitle("Tintap transfer at sampled codes, tt, with the extracted core")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_transfer.py TRANSFER_CSV PNG")
    main(sys.argv[1], sys.argv[2])
