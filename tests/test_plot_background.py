"""Background recalibration plot tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))
import background  # noqa: E402
import plot_background  # noqa: E402
from test_background_measure import synthetic, write  # noqa: E402


def test_plot_is_written(tmp_path):
    write(tmp_path / "background.txt", synthetic())
    target = tmp_path / "doc" / "background.png"
    plot_background.main(tmp_path, target)
    assert target.stat().st_size > 10000


def test_missing_trace_fails(tmp_path):
    with pytest.raises(background.MeasurementError, match="missing"):
        plot_background.main(tmp_path, tmp_path / "background.png")


def test_trace_without_a_finished_search_fails(tmp_path):
    columns = synthetic()
    columns["v(centre)"] = columns["v(idle)"] * 0 + 1.2
    write(tmp_path / "background.txt", columns)
    with pytest.raises(background.MeasurementError, match="no background search"):
        plot_background.main(tmp_path, tmp_path / "background.png")
