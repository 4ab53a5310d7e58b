# Results table tests

import subprocess
import sys
from pathlib import Path

import pytest
from table_runner import run_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "results_table.py"
LIMITS = """
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -2
max = 2
unit = "mV"
"""


def run(tmp_path, rows, extra=()):
    return run_table(SCRIPT, tmp_path, LIMITS, rows, extra)


# Pick the least margin in either order
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_sided_row(tmp_path, order):
    rows = ["offset,tt,0.5,mV,schematic", "offset,fast_hot,-1.5,mV,schematic", "offset,slow_cold,1.2,mV,schematic"]
    result = run(tmp_path, rows[::order])
    assert result.returncode == 0
    line = next(line for line in result.stdout.splitlines() if line.startswith("| offset"))
    assert "| -1.5 mV |" in line and "| fast_hot |" in line and "±2 mV" in line


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_lower_bound_row(tmp_path, order):
    rows = ["gain,tt,71,dB,layout", "gain,slow_cold,58,dB,layout"]
    result = run(tmp_path, rows[::order])
    line = next(line for line in result.stdout.splitlines() if line.startswith("| gain"))
    assert "| 58 dB |" in line and "≥ 50 dB" in line and "extracted" in line


def test_marks_benches_with_drawn_cells(tmp_path):
    result = run(tmp_path, ["gain,tt,71,dB,schematic"], ["loop"])
    assert "schematic with extracted core" in result.stdout


# Refuse what cannot be read
def test_missing_values_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), str(tmp_path / "none.toml")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_unknown_row_fails(tmp_path):
    assert run(tmp_path, ["noise,tt,3,uV,schematic"]).returncode != 0


def test_empty_values_fail(tmp_path):
    assert run(tmp_path, []).returncode != 0
