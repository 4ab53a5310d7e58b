"""Kit rule check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import check_rules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)


def write(path, shapes):
    """Write one top cell holding (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("test")
    for layer, left, bottom, right, upper in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def tie(left, bottom, right, upper):
    """Contacted pSD tie."""
    middle_x, middle_y = (left + right) / 2, (bottom + upper) / 2
    return [(ACTIV, left, bottom, right, upper), (PSD, left, bottom, right, upper),
            (CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def result(path, rule):
    print(f"checking {rule} on {path.name}")
    found = {entry["rule"]: entry for entry in check_rules.check(path)}[rule]
    print(f"  {found['text']}")
    return found


def run_script(*paths):
    print("running check_rules.py on " + " ".join(path.name for path in paths))
    completed = subprocess.run([sys.executable, str(SCRIPT)] + [str(path) for path in paths],
                               capture_output=True, text=True)
    print(completed.stdout + completed.stderr)
    return completed


# Latch-up distance
@pytest.mark.parametrize("far_edge, passed", [(26.0, False), (16.0, True)])
def test_tie_distance(tmp_path, far_edge, passed):
    nplus = [(ACTIV, far_edge - 2.0, 4.0, far_edge, 6.0)]
    path = write(tmp_path / "latchup.gds", tie(0.0, 0.0, 1.0, 10.0) + nplus)
    found = result(path, "LU.b")
    assert found["figure"] == pytest.approx(far_edge - 1.0, abs=0.05)
    assert found["count"] == 1
    assert found["passed"] is passed
    assert (run_script(path).returncode == 0) is passed


def test_tie_ring_keeps_its_hole(tmp_path):
    ring = (tie(-25.0, -25.0, 25.0, -24.0) + tie(-25.0, 24.0, 25.0, 25.0)
            + tie(-25.0, -24.0, -24.0, 24.0) + tie(24.0, -24.0, 25.0, 24.0))
    path = write(tmp_path / "ring.gds", ring + [(ACTIV, -1.0, -1.0, 1.0, 1.0)])
    found = result(path, "LU.b")
    assert found["figure"] == pytest.approx(24.0, abs=0.05)
    assert not found["passed"]


def test_uncontacted_tie_is_no_tie(tmp_path):
    shapes = [(ACTIV, 0.0, 0.0, 1.0, 10.0), (PSD, 0.0, 0.0, 1.0, 10.0), (ACTIV, 5.0, 4.0, 6.0, 6.0)]
    found = result(write(tmp_path / "open.gds", shapes), "LU.b")
    assert not found["passed"]


def test_nplus_in_nwell_is_skipped(tmp_path):
    shapes = tie(0.0, 0.0, 1.0, 10.0) + [(ACTIV, 40.0, 4.0, 42.0, 6.0), (NWELL, 38.0, 2.0, 44.0, 8.0)]
    found = result(write(tmp_path / "well.gds", shapes), "LU.b")
    assert found["count"] == 0
    assert found["passed"]


@pytest.mark.parametrize("order", [(15.0, 18.0), (18.0, 15.0)])
def test_tie_distance_takes_the_worst(tmp_path, order):
    nplus = [(ACTIV, order[0] - 2.0, 4.0, order[0], 6.0), (ACTIV, order[1] - 2.0, 12.0, order[1], 14.0)]
    path = write(tmp_path / "two.gds", tie(0.0, 0.0, 1.0, 20.0) + nplus)
    found = result(path, "LU.b")
    assert found["figure"] == pytest.approx(17.0, abs=0.05)
    assert found["count"] == 2


# Wide-metal spacing
def wide_pair(layer, width, space, run):
    """A 4 um line of the width and a 0.2 um line above it, over the run."""
    return [(layer, 0.0, 0.0, 4.0, width), (layer, 1.0, width + space, 1.0 + run, width + space + 0.2)]


@pytest.mark.parametrize("layer, rule, space, passed", [
    (METAL1, "M1.e", 0.20, False),
    (METAL1, "M1.e", 0.25, True),
    (METAL2, "M2.e", 0.22, False),
    (METAL2, "M2.e", 0.25, True),
])
def test_wide_space(tmp_path, layer, rule, space, passed):
    path = write(tmp_path / "wide.gds", wide_pair(layer, 1.0, space, 2.0))
    found = result(path, rule)
    assert found["figure"] == pytest.approx(space, abs=0.001)
    assert found["count"] == 1
    assert found["passed"] is passed
    assert (run_script(path).returncode == 0) is passed


@pytest.mark.parametrize("width, run", [(0.3, 2.0), (1.0, 1.0), (1.0, 0.8)])
def test_narrow_or_short_is_exempt(tmp_path, width, run):
    path = write(tmp_path / "exempt.gds", wide_pair(METAL1, width, 0.20, run))
    assert result(path, "M1.e")["passed"]


@pytest.mark.parametrize("notch, passed", [(0.20, False), (0.25, True)])
def test_notch_beside_a_wide_line(tmp_path, notch, passed):
    shapes = [(METAL1, 0.0, 0.0, 4.0, 1.0), (METAL1, 0.0, 1.0, 0.5, 1.0 + notch),
              (METAL1, 0.0, 1.0 + notch, 4.0, 1.2 + notch)]
    found = result(write(tmp_path / "notch.gds", shapes), "M1.e")
    assert found["figure"] == pytest.approx(notch, abs=0.001)
    assert found["passed"] is passed


def test_very_wide_space(tmp_path):
    shapes = [(METAL3, 0.0, 0.0, 20.0, 11.0), (METAL3, 2.0, 11.5, 14.0, 11.8)]
    found = result(write(tmp_path / "huge.gds", shapes), "M3.f")
    assert found["figure"] == pytest.approx(0.5, abs=0.001)
    assert not found["passed"]


@pytest.mark.parametrize("order", [(0.30, 0.25), (0.25, 0.30)])
def test_wide_space_takes_the_worst(tmp_path, order):
    shapes = [(METAL1, 0.0, 0.0, 4.0, 1.0),
              (METAL1, 1.0, 1.0 + order[0], 3.0, 1.2 + order[0]),
              (METAL1, 1.0, -order[1] - 0.2, 3.0, -order[1])]
    found = result(write(tmp_path / "sides.gds", shapes), "M1.e")
    assert found["figure"] == pytest.approx(0.25, abs=0.001)
    assert found["passed"]


# Files that can't be checked
@pytest.mark.parametrize("first_passes", [True, False])
def test_one_failing_file_fails_the_run(tmp_path, first_passes):
    good = write(tmp_path / "good.gds", wide_pair(METAL1, 1.0, 0.25, 2.0))
    bad = write(tmp_path / "bad.gds", wide_pair(METAL1, 1.0, 0.20, 2.0))
    completed = run_script(*((good, bad) if first_passes else (bad, good)))
    assert completed.returncode != 0
    assert "1 violations" in completed.stdout


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "absent.gds").returncode != 0
    with pytest.raises(check_rules.RuleError):
        check_rules.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 40])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert run_script(path).returncode != 0
    with pytest.raises(check_rules.RuleError):
        check_rules.check(path)


def test_truncated_file_fails(tmp_path):
    whole = write(tmp_path / "whole.gds", wide_pair(METAL1, 1.0, 0.25, 2.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run_script(path).returncode != 0


def test_empty_cell_fails(tmp_path):
    path = write(tmp_path / "empty.gds", [])
    assert run_script(path).returncode != 0


def test_cell_without_checked_layers_fails(tmp_path):
    path = write(tmp_path / "other.gds", [((63, 0), 0.0, 0.0, 1.0, 1.0)])
    assert run_script(path).returncode != 0
