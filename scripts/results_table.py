#!/usr/bin/env python3
"""Results table from a sign-off run"""

import csv
import sys
import tomllib
from pathlib import Path

NETLISTS = {"layout": "extracted", "schematic": "schematic"}


def limits(config):
    rows = {}
    data = tomllib.loads(config.read_text())
    included = data.get("include")
    if included:
        rows.update(limits(config.parent.parent / included))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def margin(value, spec):
    # Take the distance to the nearer bound, negative when outside
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def bound(spec, unit):
    if "min" in spec and "max" in spec:
        if spec["min"] == -spec["max"]:
            return f"±{spec['max']:g} {unit}"
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "max" in spec:
        return f"≤ {spec['max']:g} {unit}"
    return f"≥ {spec['min']:g} {unit}"


def table(values, config, drawn_benches):
    specs = limits(config)
    grouped = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            grouped.setdefault(record["row"], []).append(record)
    if not grouped:
        sys.exit(f"results_table: {values} has no values")

    lines = ["| Row | Worst | Range, count | Limit | Where the worst occurs | Netlist |",
             "|---|---|---|---|---|---|"]
    for name, records in grouped.items():
        if name not in specs:
            sys.exit(f"results_table: row {name} is not in {config}")
        spec = specs[name]
        numbers = [float(record["value"]) for record in records]
        worst = min(range(len(numbers)), key=lambda index: margin(numbers[index], spec))
        unit = records[0]["unit"]
        kinds = sorted({NETLISTS.get(record["netlist"], record["netlist"]) for record in records})
        if spec["figure"].split(".")[0] in drawn_benches:
            kinds = [kind + " with extracted core" if kind == "schematic" else kind for kind in kinds]
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {numbers[worst]:.4g} {unit} | {min(numbers):.4g} to "
                     f"{max(numbers):.4g} {unit}, {len(numbers)} | {bound(spec, unit)} | "
                     f"{records[worst]['where']} | {', '.join(kinds)} |")
        print(f"results_table: {name}, {len(numbers)} values", file=sys.stderr)
    return lines


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: results_table.py VALUES.csv CONFIG.toml [BENCHES_WITH_DRAWN_CELLS]")
    values, config = Path(sys.argv[1]), Path(sys.argv[2])
    drawn_benches = set(sys.argv[3].split(",")) if len(sys.argv) == 4 else set()
    for path in (values, config):
        if not path.is_file():
            sys.exit(f"results_table: {path} is missing")
    print("\n".join(table(values, config, drawn_benches)))


if __name__ == "__main__":
    main()
