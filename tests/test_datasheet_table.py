"""Datasheet table tests"""

import subprocess
import sys
from pathlib import Path

import pytest
from table_runner import run_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
LIMITS = """
[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -2
max = 2
unit = "mV"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "gain_low_supply"
figure = "loop.gain_db"
min = 50
unit = "dB"
at = {vdd = 2.7}

[[spec]]
name = "offset_stretch"
figure = "amp.offset_mv"
min = -1
max = 1
unit = "mV"
stretch = true
"""


def run(tmp_path, rows, drawn="amp"):
    return run_table(SCRIPT, tmp_path, LIMITS, rows, ["--run", "CI abc", "--drawn", drawn])


def line_of(result, name):
    return next(line for line in result.stdout.splitlines() if line.startswith(f"| {name} |"))


# Pick the worst value of each corner in either order
@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_each_corner(tmp_path, order):
    rows = ["offset,tt,0.5,mV,schematic", "offset,tt,-1.5,mV,schematic",
            "offset,slow_cold sample 3,1.2,mV,schematic", "offset,slow_cold sample 4,-0.2,mV,schematic",
            "offset,fast_hot,0.1,mV,schematic"]
    result = run(tmp_path, rows[::order])
    assert result.returncode == 0
    line = line_of(result, "offset")
    cells = [cell.strip() for cell in line.split("|")[2:5]]
    assert cells == ["-1.5 mV, 2 values", "1.2 mV, 2 values", "0.1 mV"]
    assert "schematic with extracted core" in line and "CI abc" in line and "±2 mV" in line


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_lower_bound(tmp_path, order):
    rows = ["gain,tt,71,dB,layout", "gain,tt,58,dB,layout"]
    line = line_of(run(tmp_path, rows[::order]), "gain")
    assert "| 58 dB, 2 values |" in line and "| extracted |" in line and "≥ 50 dB" in line


# Mark rows without values and keep conditions apart
def test_missing_row_is_to_be_filled(tmp_path):
    result = run(tmp_path, ["offset,tt,0.5,mV,schematic"])
    assert result.returncode == 0
    assert line_of(result, "gain").count("to be filled") == 5
    assert "| gain_low_supply | vdd = 2.7 |" in result.stdout

# List a stretch row with its own limit, marked as such
def test_stretch_row_is_marked(tmp_path):
    result = run(tmp_path, ["offset,tt,0.5,mV,schematic", "offset_stretch,tt,-1.5,mV,schematic"])
    line = line_of(result, "offset_stretch (stretch)")
    assert "| -1.5 mV |" in line and "±1 mV" in line


def test_corner_only_at_its_column(tmp_path):
    result = run(tmp_path, ["gain_low_supply,fast_hot vdd=2.7,61,dB,schematic"], drawn="")
    line = line_of(result, "gain_low_supply")
    assert [cell.strip() for cell in line.split("|")[3:6]] == ["–", "–", "61 dB"]
    assert "| schematic |" in line


# Refuse what cannot be read
def test_unknown_row_fails(tmp_path):
    assert run(tmp_path, ["noise,tt,3,uV,schematic"]).returncode != 0


def test_unknown_corner_fails(tmp_path):
    assert run(tmp_path, ["offset,typical,0.5,mV,schematic"]).returncode != 0


def test_unreadable_value_fails(tmp_path):
    assert run(tmp_path, ["offset,tt,small,mV,schematic"]).returncode != 0


def test_empty_values_fail(tmp_path):
    assert run(tmp_path, []).returncode != 0


def test_missing_values_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), str(tmp_path / "none.toml"),
                             "--run", "x"], capture_output=True, text=True)
    assert result.returncode != 0
