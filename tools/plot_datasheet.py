#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py: datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: plot_datasheet.py SPEC_FOLDER LABEL [--out FOLDER]

SPEC_FOLDER holds the benches' run folders (build/signoff/sitreftrim/spec after signoff run).
LABEL names the run in every title. The figures go to doc/figures unless --out is given."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import trim  # noqa: E402

LIMITS = ROOT / "signoff" / "sitreftrim.limits.toml"
SOURCE = "transistor-level simulation with the drawn cells extracted"
SIZE = (6.0, 4.0)
DPI = 100
MAX_PNG_BYTES = 60_000

NOISE_COLUMNS = ("frequency", "onoise_spectrum")
PSR_COLUMNS = ("frequency", "psr_db")
LOAD_COLUMNS = ("edge_time", "vref_on", "vref_off")
WAKEUP_COLUMNS = ("time_from_en", "vref", "vflt", "bypass", "ready", "vref09", "ready09")


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, names, min_rows=3):
    """{name: array} from a wrdata file with one scale column and a header of vector names.

    The scale must rise and every value must be a finite number. Raises CurveError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path} is empty")
    header = tuple(word.lower() for word in lines[0])
    if header != tuple(names):
        raise CurveError(f"{path}: the columns must be {' '.join(names)}, not {' '.join(lines[0])}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CurveError(f"{path} line {number}: {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise CurveError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: the {names[0]} column does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def within(path, name, values, low, high):
    """Raises CurveError when a value of the column lies outside low to high."""
    if values.min() < low or values.max() > high:
        raise CurveError(f"{path}: {name} runs from {values.min():.4g} to {values.max():.4g},"
                         f" outside {low:g} to {high:g}")


def read_noise(path):
    data = read_columns(path, NOISE_COLUMNS)
    within(path, "onoise_spectrum", data["onoise_spectrum"], 1e-12, 1e-3)
    return data


def read_psr(path):
    data = read_columns(path, PSR_COLUMNS)
    within(path, "psr_db", data["psr_db"], -20, 200)
    return data


def read_load_step(path):
    data = read_columns(path, LOAD_COLUMNS)
    for name in LOAD_COLUMNS[1:]:
        within(path, name, data[name], 0.5, 1.5)
    if not data["edge_time"][0] < 0 < data["edge_time"][-1]:
        raise CurveError(f"{path}: edge_time does not span the edge")
    return data


def read_wakeup(path):
    data = read_columns(path, WAKEUP_COLUMNS)
    for name in WAKEUP_COLUMNS[1:]:
        within(path, name, data[name], -0.2, 2.2)
    if not data["time_from_en"][0] <= 0 < data["time_from_en"][-1]:
        raise CurveError(f"{path}: time_from_en does not start at EN")
    if data["ready"].max() < 0.5 * data["bypass"].max():
        raise CurveError(f"{path}: READY never rises")
    return data


def corners(limits=LIMITS):
    """{name: temperature} of the specification's corners, in their order."""
    with open(limits, "rb") as file:
        table = tomllib.load(file)
    found = {corner["name"]: float(corner["temp"]) for corner in table.get("corner", [])}
    if not found:
        raise CurveError(f"{limits} names no corner")
    return found


def run_folders(spec_folder, bench, corner_temps, required=None):
    """[(corner, temperature, folder)] of a bench's nominal runs, at least one for every required
    corner (all of them by default).

    Run folders are named CORNER or CORNER_temp_T. Mismatch samples are left out."""
    bench_folder = Path(spec_folder) / bench
    if not bench_folder.is_dir():
        raise CurveError(f"{bench_folder} is missing")
    pattern = re.compile(r"(?P<corner>.+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?")
    runs = []
    for folder in sorted(bench_folder.iterdir()):
        match = pattern.fullmatch(folder.name)
        if not folder.is_dir() or not match or match["corner"] not in corner_temps:
            continue
        corner = match["corner"]
        temp = float(match["temp"]) if match["temp"] else corner_temps[corner]
        runs.append((corner, temp, folder))
    for corner in required or corner_temps:
        if not any(run[0] == corner for run in runs):
            raise CurveError(f"{bench_folder} has no run at corner {corner}")
    order = list(corner_temps)
    return sorted(runs, key=lambda run: (order.index(run[0]), run[1]))


def read_runs(spec_folder, bench, filename, reader, corner_temps, only=None):
    """[(corner, temperature, data)] read from filename in each run folder of the bench."""
    runs = run_folders(spec_folder, bench, corner_temps, [only] if only else None)
    if only:
        runs = [run for run in runs if run[0] == only]
    return [(corner, temp, reader(folder / filename)) for corner, temp, folder in runs]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def title(what, label):
    return f"{what}, run {label}\n{SOURCE}"


def run_name(corner, temp):
    return f"{corner}, {temp:g} C"


def styles(runs):
    """One colour for each corner and one line style for each temperature."""
    colours = {}
    dashes = {}
    for corner, temp, _ in runs:
        colours.setdefault(corner, f"C{len(colours)}")
        dashes.setdefault(temp, ["-", "--", ":", "-."][len(dashes) % 4])
    return [(colours[corner], dashes[temp]) for corner, temp, _ in runs]


def palette():
    """Tints of matplotlib's ten cycle colours towards white, and greys, as a PIL palette image.

    An adaptive palette would drop a colour that covers few pixels, such as a legend's short line."""
    from matplotlib.colors import to_rgb
    from PIL import Image

    entries = []
    for index in range(10):
        red, green, blue = to_rgb(f"C{index}")
        for tint in np.linspace(0, 0.875, 8):
            entries += [round(255 * (value + tint * (1 - value))) for value in (red, green, blue)]
    for grey in np.linspace(0, 255, 256 - 80).round().astype(int):
        entries += [int(grey)] * 3
    image = Image.new("P", (1, 1))
    image.putpalette(entries)
    return image


def shrink(path):
    """Stores the PNG on a fixed palette, which keeps a figure of many crossing curves under the
    size limit."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(palette=palette(), dither=Image.Dither.NONE)
    small.save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise CurveError(f"{path} is {size} bytes, more than {MAX_PNG_BYTES}")


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    shrink(path)


def plot_over_frequency(plt, runs, label, path, column, scale, logarithmic, ylabel, heading):
    figure, axes = plt.subplots(figsize=SIZE)
    draw = axes.loglog if logarithmic else axes.semilogx
    for (corner, temp, data), (colour, dash) in zip(runs, styles(runs)):
        draw(data["frequency"], data[column] * scale, color=colour, linestyle=dash, linewidth=1.2,
             label=run_name(corner, temp))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title(heading, label), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_noise(plt, runs, label, path):
    plot_over_frequency(plt, runs, label, path, "onoise_spectrum", 1e9, True,
                        "VREF noise density (nV/√Hz)", "Output noise density, centre code")


def plot_psr(plt, runs, label, path):
    plot_over_frequency(plt, runs, label, path, "psr_db", 1.0, False,
                        "Supply rejection (dB)", "Supply rejection at VREF, centre code")


def plot_load_step(plt, runs, label, path):
    figure, (rise, fall) = plt.subplots(1, 2, figsize=SIZE, sharey=False)
    for (corner, temp, data), (colour, dash) in zip(runs, styles(runs)):
        time_us = data["edge_time"] * 1e6
        rise.plot(time_us, data["vref_on"] * 1e3, color=colour, linestyle=dash, linewidth=1.2,
                  label=run_name(corner, temp))
        fall.plot(time_us, data["vref_off"] * 1e3, color=colour, linestyle=dash, linewidth=1.2)
    rise.set_title("Load 0 to 20 µA", fontsize=8)
    fall.set_title("Load 20 to 0 µA", fontsize=8)
    for axes in (rise, fall):
        axes.set_xlabel("Time from edge (µs)")
        axes.grid(True, linewidth=0.3)
    rise.set_ylabel("VREF (mV)")
    rise.legend(fontsize=7)
    figure.suptitle(title("Load step, 10 ns edges", label), fontsize=9)
    save(figure, path)


def plot_wakeup(plt, runs, label, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    for (corner, temp, data), (colour, _) in zip(runs, styles(runs)):
        time_us = data["time_from_en"] * 1e6
        upper.plot(time_us, data["vref"], color=colour, linewidth=1.2, label=f"VREF, {run_name(corner, temp)}")
        upper.plot(time_us, data["vflt"], color=colour, linewidth=0.8, linestyle="--")
        upper.plot(time_us, data["vref09"], color=colour, linewidth=1.2, linestyle="-.")
        lower.plot(time_us, data["ready"], color=colour, linewidth=1.2)
        lower.plot(time_us, data["bypass"], color=colour, linewidth=0.8, linestyle=":")
    upper.set_ylabel("VREF, VREF09, filter (V)")
    upper.legend(fontsize=7, loc="lower right", title="dashed: filter node, dash-dot: VREF09", title_fontsize=7)
    lower.set_ylabel("Logic (V)")
    lower.set_xlabel("Time from EN (µs)")
    lower.text(0.99, 0.5, "solid: READY\ndotted: bypass", transform=lower.transAxes, fontsize=7,
               ha="right", va="center")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    upper.set_title(title("Wake-up from EN and a 50 ns EN dip, EN09 high", label), fontsize=9)
    save(figure, path)


def read_trim(path):
    """The trim bench's curves, with every code that the search needs."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        curves = trim.read_csv(path)
    except (ValueError, KeyError, IndexError) as error:
        raise CurveError(f"{path}: {error}") from None
    if sorted(curves) != list(trim.CODES):
        raise CurveError(f"{path}: codes {sorted(curves)}, not all 16")
    return curves


def plot_trim(curves_csv, label, path):
    """Drawn by plot_trim.py, from the file that read_trim has checked."""
    text = title("VREF at every trim code, tt", label)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_trim.py"), str(curves_csv), str(path), text],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CurveError(f"plot_trim.py failed on {curves_csv}: {done.stderr.strip()}")
    shrink(path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("spec_folder", type=Path)
    parser.add_argument("label")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    args = parser.parse_args(argv)

    try:
        corner_temps = corners()
        if not args.spec_folder.is_dir():
            raise CurveError(f"{args.spec_folder} is not a folder")

        # Every file is read before any figure is drawn
        noise = read_runs(args.spec_folder, "noise", "noise_density.txt", read_noise, corner_temps)
        psr = read_runs(args.spec_folder, "psr", "psr.txt", read_psr, corner_temps)
        load = read_runs(args.spec_folder, "load_step", "load_step.txt", read_load_step, corner_temps, only="tt")
        wakeup = read_runs(args.spec_folder, "wakeup", "wakeup.txt", read_wakeup, corner_temps)
        curves_csv = args.spec_folder / "trim" / "tt" / "curves.csv"
        read_trim(curves_csv)

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        args.out.mkdir(parents=True, exist_ok=True)
        plot_trim(curves_csv, args.label, args.out / "trim_curves_tt.png")
        plot_noise(plt, noise, args.label, args.out / "noise_density.png")
        plot_psr(plt, psr, args.label, args.out / "psr.png")
        plot_load_step(plt, load, args.label, args.out / "load_step_tt.png")
        plot_wakeup(plt, wakeup, args.label, args.out / "wakeup.png")
    except CurveError as error:
        sys.exit(f"plot_datasheet.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
