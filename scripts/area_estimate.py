#!/usr/bin/env python3
"""Area of the drawn core and estimate of the rest"""

import argparse
import re
import sys
from pathlib import Path

DRAWN = ["interp", "replica", "pmirror", "nmirror"]
TOP = "tintap"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh"}
CAPACITORS = {"cap_cmim"}
# Wire loads are estimates of routing, not devices
IGNORED = {"cparasitic"}
# Standard cells by their library size in um
STANDARD_CELLS = {"sg13g2_inv_1": 1.44 * 3.78}
# Margins around each device for diffusion, contacts, heads and plate enclosure, in um
MOS_MARGIN = (0.8, 1.6)
RESISTOR_MARGIN = (0.8, 2.0)
CAPACITOR_MARGIN = (1.2, 1.2)
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class NetlistError(Exception):
    pass


def micrometres(text):
    """A length such as 2u, 0.5u or 1.5e-6, in um."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    value = float(match.group(1))
    if match.group(2) == "" and value < 1e-3:
        return value * 1e6
    return value * UNITS[match.group(2)]


def parse(text):
    """Subcircuits of a SPICE text as {name: [(cell, {parameter: value})]}, instances only."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            circuits[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cells = [word for word in words[1:] if "=" not in word]
            if len(cells) < 2:
                raise NetlistError(f"instance without a cell: {line}")
            circuits[current].append((cells[-1], parameters))
    return circuits


def footprint(cell, parameters):
    """Estimated drawn area of one device in um², or None for a subcircuit."""
    if cell in IGNORED:
        return 0.0
    if cell in STANDARD_CELLS:
        return STANDARD_CELLS[cell]
    margins = {**dict.fromkeys(MOS, MOS_MARGIN), **dict.fromkeys(RESISTORS, RESISTOR_MARGIN),
               **dict.fromkeys(CAPACITORS, CAPACITOR_MARGIN)}
    if cell not in margins:
        return None
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{cell} without w and l")
    across, along = margins[cell]
    return (micrometres(parameters["w"]) + across) * (micrometres(parameters["l"]) + along)


def device_area(circuits, name, stack=()):
    """Summed device footprint of a subcircuit and everything below it."""
    if name not in circuits:
        raise NetlistError(f"subcircuit {name} is not defined")
    if name in stack:
        raise NetlistError(f"subcircuit {name} contains itself")
    total = 0.0
    for cell, parameters in circuits[name]:
        area = footprint(cell, parameters)
        total += device_area(circuits, cell, stack + (name,)) if area is None else area
    return total


def blocks(circuits, top, drawn):
    """Undrawn blocks of the top level and of its core, as {cell: count}."""
    counts = {}
    for cell, _ in circuits[top]:
        if cell in IGNORED:
            continue
        inner = [name for name, _ in circuits.get(cell, []) if name in circuits]
        # Open the parents that only wire blocks together
        if cell.startswith(top) and inner:
            for name in inner:
                counts[name] = counts.get(name, 0) + 1
        else:
            counts[cell] = counts.get(cell, 0) + 1
    return {cell: count for cell, count in counts.items() if cell not in drawn}


def bounding_boxes(folder, cells):
    """Width and height in um of each drawn cell's top cell."""
    import klayout.db as db
    sizes = {}
    for cell in cells:
        path = folder / f"{cell}.gds"
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        if box.empty():
            raise NetlistError(f"{path} is empty")
        sizes[cell] = (box.width(), box.height())
    return sizes


def main():
    parser = argparse.ArgumentParser(description="Drawn core area from its GDS and an estimate of the rest")
    parser.add_argument("--circuits", type=Path, default=Path("circuits"))
    parser.add_argument("--layout", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()

    # Read every subcircuit
    circuits = {}
    for path in sorted(arguments.circuits.glob("*.spice")):
        print(f"area_estimate: reading {path}", file=sys.stderr)
        for name, instances in parse(path.read_text()).items():
            circuits.setdefault(name, instances)

    # Measure the drawn cells and their device footprint
    try:
        sizes = bounding_boxes(arguments.layout, DRAWN)
        drawn_devices = {cell: device_area(circuits, cell) for cell in DRAWN}
        print("| Cell | Size | Area | Device footprint | Ratio |")
        print("|---|---|---|---|---|")
        for cell in DRAWN:
            width, height = sizes[cell]
            print(f"| {cell} | {width:.1f} × {height:.1f} um | {width * height:,.0f} um² | "
                  f"{drawn_devices[cell]:,.0f} um² | {width * height / drawn_devices[cell]:.2f} |")
        drawn_area = sum(width * height for width, height in sizes.values())
        ratio = drawn_area / sum(drawn_devices.values())
        print(f"| drawn core | | {drawn_area:,.0f} um² | {sum(drawn_devices.values()):,.0f} um² | {ratio:.2f} |")

        # Scale the other blocks' footprint by the drawn core's ratio
        print()
        print("| Block | Instances | Device footprint | Estimate |")
        print("|---|---|---|---|")
        estimate = 0.0
        for cell, count in blocks(circuits, TOP, DRAWN).items():
            devices = count * device_area(circuits, cell)
            estimate += devices * ratio
            print(f"| {cell} | {count} | {devices:,.0f} um² | {devices * ratio:,.0f} um² |")
        print(f"| undrawn blocks | | | {estimate:,.0f} um² |")
        ratios = [width * height / drawn_devices[cell] for cell, (width, height) in sizes.items()]
        print(f"\nAt the drawn cells' least and greatest ratio, {min(ratios):.2f} and {max(ratios):.2f}, "
              f"the undrawn blocks take {estimate / ratio * min(ratios):,.0f} to "
              f"{estimate / ratio * max(ratios):,.0f} um².")
    except NetlistError as error:
        sys.exit(f"area_estimate: {error}")
    print(f"area_estimate: drawn {drawn_area:,.0f} um², undrawn estimate {estimate:,.0f} um² "
          f"at {ratio:.2f} times device footprint", file=sys.stderr)


if __name__ == "__main__":
    main()
