"""Area estimate tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import area_estimate  # noqa: E402

NETLIST = """* Test netlist
.subckt pair a b vss
* first device
xn a g vss vss sg13_hv_nmos w=2u l=1u  ; 2/1
xr a b
+ vss rppd w=1u l=10u
xwire a vss cparasitic c=10f
.ends pair

.subckt tintap_top a vss
xleft a n1 vss pair
xright n1 vss vss pair
xcap a vss cap_cmim w=10u l=10u
xinv y a vdd vss sg13g2_inv_1
.ends tintap_top

.subckt tintap a vss
xtop a vss tintap_top
xlone a vss pair
xwire a vss cparasitic c=20f
.ends tintap
"""

MOS = (2 + 0.8) * (1 + 1.6)
RESISTOR = (1 + 0.8) * (10 + 2.0)
CAPACITOR = (10 + 1.2) * (10 + 1.2)
INVERTER = 1.44 * 3.78


@pytest.mark.parametrize("text, expected", [("2u", 2.0), ("0.5u", 0.5), ("1.5e-6", 1.5), ("500n", 0.5),
                                            ("2", 2.0), ("0.001m", 1.0)])
def test_lengths(text, expected):
    assert area_estimate.micrometres(text) == pytest.approx(expected)


def test_unreadable_length_fails():
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.micrometres("2um")


# Join continuation lines and drop comments
def test_parse_instances():
    circuits = area_estimate.parse(NETLIST)
    assert set(circuits) == {"pair", "tintap_top", "tintap"}
    assert circuits["pair"][1] == ("rppd", {"w": "1u", "l": "10u"})
    assert [cell for cell, _ in circuits["tintap"]] == ["tintap_top", "pair", "cparasitic"]


# Sum footprints through the hierarchy, wire loads left out
def test_device_area_known_answer():
    circuits = area_estimate.parse(NETLIST)
    pair = MOS + RESISTOR
    print(f"pair {area_estimate.device_area(circuits, 'pair'):.3f} um²")
    assert area_estimate.device_area(circuits, "pair") == pytest.approx(pair)
    assert area_estimate.device_area(circuits, "tintap_top") == pytest.approx(2 * pair + CAPACITOR + INVERTER)
    assert area_estimate.device_area(circuits, "tintap") == pytest.approx(3 * pair + CAPACITOR + INVERTER)


# Open the wiring parents and count the blocks
def test_blocks_are_counted():
    circuits = area_estimate.parse(NETLIST)
    assert area_estimate.blocks(circuits, "tintap", []) == {"pair": 3}
    assert area_estimate.blocks(circuits, "tintap", ["pair"]) == {}


# Refuse what cannot be sized
def test_undefined_subcircuit_fails():
    circuits = area_estimate.parse(NETLIST.replace("xtop a vss tintap_top", "xtop a vss missing"))
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.device_area(circuits, "tintap")


def test_device_without_size_fails():
    circuits = area_estimate.parse(NETLIST.replace(" w=2u l=1u", " w=2u"))
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.device_area(circuits, "pair")


def test_self_reference_fails():
    circuits = area_estimate.parse(NETLIST.replace("xcap a vss cap_cmim w=10u l=10u", "xloop a vss tintap_top"))
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.device_area(circuits, "tintap_top")


def test_missing_layout_fails(tmp_path):
    pytest.importorskip("klayout.db")
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.bounding_boxes(tmp_path, ["interp"])
