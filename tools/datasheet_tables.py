#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py: electrical characteristics by corner from a run
# ----------------------------------------------------------------------------
"""Writes the datasheet's table of electrical characteristics from the values.csv of a sign-off
run and the configuration's rows, one column for each corner and one for the mismatch samples.
Where a row is judged at several points of a corner (temperatures, load currents) the column
gives the worst of them by the row's limit, or the range for a row without one.

    python3 tools/datasheet_tables.py signoff/sitreftrim.toml build/signoff/sitreftrim/spec/values.csv
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    rows = []
    path = Path(config)
    data = tomllib.loads(path.read_text())
    if "include" in data:
        rows += read_rows(data["include"])
    return rows + list(data.get("spec", []))


def read_values(path):
    """{row: {column: [values]}}, the column being a corner or 'samples'. Raises ValueError on a bad line."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: the header must be row,where,value,unit,netlist")
        for number, line in enumerate(reader, 2):
            if not line:
                continue
            if len(line) != 5:
                raise ValueError(f"{path}: line {number} has {len(line)} fields, not 5")
            row, where, text = line[0], line[1], line[2]
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: line {number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: {text!r} is not a finite number")
            words = where.split()
            if not words or words[0] not in CORNERS:
                raise ValueError(f"{path}: line {number}: no corner in {where!r}")
            column = "samples" if len(words) > 1 and words[1] == "sample" else words[0]
            values.setdefault(row, {}).setdefault(column, []).append(value)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def cell(row, values):
    """The worst value against the row's limit, or the range where it has none."""
    if not values:
        return ""
    if "max" in row and "min" not in row:
        return number(max(values))
    if "min" in row and "max" not in row:
        return number(min(values))
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "reported"
    return f"{text} (stretch)" if row.get("stretch") and parts else text


def table(rows, values):
    lines = ["| Characteristic | Limit | Unit | tt | ss_cold | ff_hot | 30 samples |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], {})
        columns = [cell(row, measured.get(column, [])) for column in (*CORNERS, "samples")]
        if not any(columns):
            columns[0] = "not measured"
        lines.append(f"| {row['about']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(columns) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config")
    parser.add_argument("values")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(table(read_rows(arguments.config), read_values(arguments.values)))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
