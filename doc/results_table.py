#!/usr/bin/env python3
# ------------------------------------------------------------------------
# results_table.py         datasheet results table from a sign-off run
# ------------------------------------------------------------------------
"""Types out the datasheet's results table from the values.csv of a
sign-off run and the rows of the sign-off configuration.

    python3 doc/results_table.py [VALUES_CSV] [CONFIG] [ROW,ROW,...]"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYPICAL = "tt"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------
# Rows and values
# ------------------------------------------------------------------------

def read_rows(config):
    """Rows of a configuration and its includes, in order, by name."""
    if not os.path.isfile(config):
        raise TableError(f"{config} is missing")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    include = data.get("include")
    if include:
        rows.update(read_rows(os.path.join(ROOT, include)))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Values by row: a list of (corner, sample, value) tuples."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number} has no number in its value column") from None
            words = record["where"].split()
            if not words:
                raise TableError(f"{path}:{number} names no corner")
            sample = None
            if "sample" in words:
                sample = words[words.index("sample") + 1]
            values.setdefault(record["row"], []).append((words[0], sample, value))
    return values


def worst(spec, numbers):
    """The value of a list that lies nearest its row's limit."""
    if "min" in spec:
        return min(numbers)
    if "max" in spec:
        return max(numbers)
    raise TableError(f"row {spec['name']} has no limit")


def summary(spec, entries):
    """Least, typical and greatest nominal value, and the worst sample."""
    nominal = [value for _, sample, value in entries if sample is None]
    samples = [value for _, sample, value in entries if sample is not None]
    typical = [value for corner, sample, value in entries if sample is None and corner == TYPICAL]
    if not nominal and not samples:
        raise TableError(f"row {spec['name']} has no value")
    return {
        "least": min(nominal) if nominal else None,
        "typical": worst(spec, typical) if typical else None,
        "greatest": max(nominal) if nominal else None,
        "sample": worst(spec, samples) if samples else None,
    }


# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------

def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def table(rows, values, only=None):
    lines = ["| Row | Limit | Unit | Least | Typical | Greatest | Worst sample |",
             "|---|---|---|---|---|---|---|"]
    if only:
        missing = [name for name in only if name not in rows]
        if missing:
            raise TableError(f"no row named {', '.join(missing)}")
    for name, spec in rows.items():
        if name not in values or (only and name not in only):
            continue
        figures = summary(spec, values[name])
        label = name + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {label} | {limit(spec)} | {spec.get('unit', '')} | {number(figures['least'])} "
                     f"| {number(figures['typical'])} | {number(figures['greatest'])} "
                     f"| {number(figures['sample'])} |")
    return "\n".join(lines)


def main(argv):
    values_path = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "arbquad", "spec", "values.csv")
    config = argv[2] if len(argv) > 2 else os.path.join(ROOT, "signoff", "arbquad.toml")
    only = argv[3].split(",") if len(argv) > 3 else None
    try:
        print(table(read_rows(config), read_values(values_path), only))
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
