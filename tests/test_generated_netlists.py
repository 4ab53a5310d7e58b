"""Generated netlist tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import generate_netlists  # noqa: E402

TAPS = ["vrefn"] + [f"c{k}" for k in range(1, 32)]
CASES = {
    "coarse_string": generate_netlists.coarse_string,
    "interp": generate_netlists.interp,
    "replica": generate_netlists.replica,
    "coarse_mux": lambda: generate_netlists.mux("coarse_mux", "Coarse tap multiplexer", TAPS, "ct", "60f"),
    "fine_mux": lambda: generate_netlists.mux("fine_mux", "Fine tap multiplexer",
                                              [f"t{k}" for k in range(32)], "out", "40f"),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_committed_netlist_is_current(name):
    print(f"checking circuits/{name}.spice against its generator")
    committed = (ROOT / "circuits" / f"{name}.spice").read_text()
    assert committed == "\n".join(CASES[name]()) + "\n"


def test_strings_have_their_unit_counts():
    print("checking unit counts")
    assert sum(line.startswith("xunit") for line in generate_netlists.interp()) == 32
    rows = generate_netlists.replica()
    units_per_row = sum(line.startswith("xunit") for line in rows)
    row_instances = sum(line.startswith("xrow") for line in rows)
    assert units_per_row * row_instances == 1024
