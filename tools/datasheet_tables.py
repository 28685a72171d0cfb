#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py: electrical characteristics by corner from a run
# ----------------------------------------------------------------------------
"""Writes the datasheet's table of electrical characteristics from the values.csv of a sign-off
run and the configuration's rows, one column for each corner and one for the mismatch samples.
Where a row is judged at several points of a corner (temperatures, load currents) the column
gives the worst of them by the row's limit, or the range for a row without one.

    python3 tools/datasheet_tables.py rows signoff/sitreftrim.toml build/signoff/sitreftrim/spec/values.csv
    python3 tools/datasheet_tables.py model build/signoff/sitreftrim/spec/model

The second form gives the model's agreement and its noise budget at each corner, from the
model.json files that the model bench leaves in its run folders.
"""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import model, noise, trim  # noqa: E402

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
    """{row: {column: [values]}}, the column being a corner or a corner's samples ('tt samples'). Raises
    ValueError on a bad line."""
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
            column = f"{words[0]} samples" if len(words) > 1 and words[1] == "sample" else words[0]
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
    """One column for each corner, and one for the mismatch samples of each corner that has them."""
    sampled = [corner for corner in CORNERS if any(f"{corner} samples" in row for row in values.values())]
    heads = [*CORNERS, *(f"30 samples at {corner}" for corner in sampled)]
    lines = ["| Characteristic | Limit | Unit | " + " | ".join(heads) + " |",
             "|---|---|---|" + "---|" * len(heads)]
    for row in rows:
        measured = values.get(row["name"], {})
        columns = [cell(row, measured.get(column, [])) for column in (*CORNERS, *(f"{c} samples" for c in sampled))]
        if not any(columns):
            columns[0] = "not measured"
        lines.append(f"| {row['about']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(columns) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def read_model_runs(folder):
    """{corner: model.json contents} for the corners' run folders under folder."""
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        if not path.exists():
            raise ValueError(f"no model bench record at {path}")
        try:
            runs[corner] = json.loads(path.read_text())
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return runs


def model_table(runs):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    cells = {name: [] for name in ("code", "error", "model drift", "transistor drift", "noise", "transistor noise")}
    for corner in CORNERS:
        data = runs[corner]
        reference = model.from_dict(data["model"])
        temps = np.array(data["temps"])
        code = int(data["code"])
        transistor = np.array(data["transistor_trimmed"])
        terms = {name: noise.Contribution(**term) for name, term in data["noise"]["terms"].items()}
        budget = noise.NoiseModel(data["noise"]["corner_hz"], data["noise"]["filter_ohm"], terms)
        cells["code"].append(f"{code:04b}")
        cells["error"].append(f"{model.agreement_mv(reference.vref(code, temps), transistor):.3f}")
        cells["model drift"].append(f"{reference.curves(np.arange(-40.0, 85.5, 1.0), [code])[code].drift_ppm():.2f}")
        cells["transistor drift"].append(f"{trim.Curve(temps, transistor).drift_ppm():.2f}")
        cells["noise"].append(f"{1e6 * budget.rms():.2f}")
        cells["transistor noise"].append(f"{data['noise']['transistor_uvrms']:.2f}")
    labels = {"code": "code picked by the model", "error": "largest distance from the transistors at that code (mV)",
              "model drift": "drift at that code, model, 1 C grid (ppm/C)",
              "transistor drift": "drift at that code, transistors, 12.5 C grid (ppm/C)",
              "noise": "output noise, 10 Hz to 100 kHz, model (uVrms)",
              "transistor noise": "output noise, 10 Hz to 100 kHz, .noise (uVrms)"}
    lines += [f"| {labels[name]} | " + " | ".join(values) + " |" for name, values in cells.items()]
    return "\n".join(lines) + "\n"


def noise_table(runs):
    lines = ["| Block | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    budgets = {}
    for corner in CORNERS:
        data = runs[corner]["noise"]
        terms = {name: noise.Contribution(**term) for name, term in data["terms"].items()}
        budgets[corner] = noise.NoiseModel(data["corner_hz"], data["filter_ohm"], terms).budget()
    for block in noise.GROUPS:
        values = [budgets[corner].get(block, 0.0) * 1e6 for corner in CORNERS]
        if max(values) >= 0.05:
            lines.append(f"| {block} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", choices=["rows", "model"])
    parser.add_argument("paths", nargs="+", help="CONFIG VALUES for rows, the model bench's folder for model")
    arguments = parser.parse_args()
    try:
        if arguments.table == "rows":
            if len(arguments.paths) != 2:
                parser.error("rows needs CONFIG and VALUES")
            sys.stdout.write(table(read_rows(arguments.paths[0]), read_values(arguments.paths[1])))
        else:
            runs = read_model_runs(arguments.paths[0])
            sys.stdout.write(model_table(runs) + "\n" + noise_table(runs))
    except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_tables: {error}")

if __name__ == "__main__":
    main()
