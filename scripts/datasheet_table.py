#!/usr/bin/env python3
"""Datasheet corner table"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import NETLISTS, bound, limits, margin  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
PENDING = "to be filled"


def read_values(path):
    """Group the records of a values.csv by row."""
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing")
    grouped = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            sys.exit(f"datasheet_table: {path} has columns {reader.fieldnames}")
        for record in reader:
            try:
                record["number"] = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"datasheet_table: {path} has an unreadable value in {record}")
            grouped.setdefault(record["row"], []).append(record)
    if not grouped:
        sys.exit(f"datasheet_table: {path} has no values")
    return grouped


def corner_of(where):
    return where.split()[0]


def worst(records, spec):
    """Record with the least margin to the row's limit."""
    return min(records, key=lambda record: margin(record["number"], spec))


def netlist_words(records, spec, drawn_benches):
    kinds = sorted({NETLISTS.get(record["netlist"], record["netlist"]) for record in records})
    if spec["figure"].split(".")[0] in drawn_benches:
        kinds = [kind + " with extracted core" if kind == "schematic" else kind for kind in kinds]
    return ", ".join(kinds)


def cell(records, spec, unit):
    if not records:
        return "–"
    record = worst(records, spec)
    count = f", {len(records)} values" if len(records) > 1 else ""
    return f"{record['number']:.4g} {unit}{count}"


def line(name, spec, records, run, drawn_benches, condition=None):
    """One table line: the worst value of the row at each corner."""
    unit = spec.get("unit", "")
    opening = f"| {name} |" if condition is None else f"| {name} | {condition} |"
    if not records:
        print(f"datasheet_table: {name} has no values", file=sys.stderr)
        return f"{opening} {PENDING} | {PENDING} | {PENDING} | {bound(spec, unit).strip()} | {PENDING} | {PENDING} |"
    unknown = [record["where"] for record in records if corner_of(record["where"]) not in CORNERS]
    if unknown:
        sys.exit(f"datasheet_table: {name} has values at unknown corners {unknown}")
    cells = [cell([record for record in records if corner_of(record["where"]) == corner], spec, unit)
             for corner in CORNERS]
    print(f"datasheet_table: {name}, {len(records)} values", file=sys.stderr)
    return (f"{opening} {' | '.join(cells)} | {bound(spec, unit).strip()} | "
            f"{netlist_words(records, spec, drawn_benches)} | {run} |")


def tables(specs, grouped, run, drawn_benches):
    """Rows at the corners alone, then rows with conditions of their own."""
    plain = ["| Row | tt | slow_cold | fast_hot | Limit | Netlist | Run |",
             "|---|---|---|---|---|---|---|"]
    conditioned = ["| Row | Condition | tt | slow_cold | fast_hot | Limit | Netlist | Run |",
                   "|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        records = grouped.get(name, [])
        label = f"{name} (stretch)" if spec.get("stretch") else name
        if "at" in spec:
            condition = ", ".join(f"{key} = {value}" for key, value in spec["at"].items())
            conditioned.append(line(label, spec, records, run, drawn_benches, condition))
        else:
            plain.append(line(label, spec, records, run, drawn_benches))
    lines = plain
    if len(conditioned) > 2:
        lines += [""] + conditioned
    return lines


def main():
    parser = argparse.ArgumentParser(description="Worst value of each row at each corner")
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("config", type=Path, help="the configuration that ran")
    parser.add_argument("--run", required=True, help="words naming the run, for the Run column")
    parser.add_argument("--drawn", default="", help="benches that simulate the drawn cells, with commas")
    arguments = parser.parse_args()
    if not arguments.config.is_file():
        sys.exit(f"datasheet_table: {arguments.config} is missing")

    # Collect limits and values
    specs = limits(arguments.config)
    grouped = read_values(arguments.values)
    strangers = sorted(set(grouped) - set(specs))
    if strangers:
        sys.exit(f"datasheet_table: rows {strangers} are not in {arguments.config}")

    drawn = set(filter(None, arguments.drawn.split(",")))
    print("\n".join(tables(specs, grouped, arguments.run, drawn)))


if __name__ == "__main__":
    main()
