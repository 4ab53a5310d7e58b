#!/usr/bin/env python3
"""Model sweeps of a run, gathered into one table"""

import re
import sys
from pathlib import Path

import numpy as np

CODES = 1024


def read_sweep(path):
    # Read the code and VOUT columns that the model bench writes
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (CODES, 2) or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise ValueError(f"{path} does not hold codes 0 to {CODES - 1} with one output each")
    return data[:, 1]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: gather_sweeps.py RUN_FOLDER CORNER OUTPUT.csv")
    folder, corner, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])

    # Find each sample's sweep in order
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = sorted((int(match.group(1)), path) for path in folder.iterdir()
                     if (match := pattern.match(path.name)))
    if not samples:
        sys.exit(f"gather_sweeps: no {corner} samples in {folder}")
    columns = []
    for number, path in samples:
        print(f"gather_sweeps: sample {number}")
        columns.append(read_sweep(path / "model.txt"))

    # Write codes and one output column per seed
    header = "code," + ",".join(f"sample_{number}" for number, _ in samples)
    rows = [f"{code}," + ",".join(f"{column[code]:.9f}" for column in columns) for code in range(CODES)]
    output.write_text(f"# Model sweeps of {folder}, {corner}, written by scripts/gather_sweeps.py\n"
                      + header + "\n" + "\n".join(rows) + "\n")
    print(f"gather_sweeps: {len(columns)} samples into {output}")


if __name__ == "__main__":
    main()
