#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py: long trim and mismatch records from the model
# ----------------------------------------------------------------------------
"""Runs the model where the transistors take too long: every code on a 1 C grid at each
corner (trim), and hundreds of mismatch samples drawn from the spread of the terms that the
model bench fitted in its own mismatch samples (mismatch). Reads the model.json files that
the model bench leaves in its run folders, and writes a Markdown record.

    python3 tools/model_records.py trim RUN_FOLDER OUT.md --label "..."
    python3 tools/model_records.py mismatch RUN_FOLDER OUT.md --label "..." --count 500 --seed 1

The mismatch run folder holds the nominal fit (tt) beside its samples (tt_sample_N).
"""

import argparse
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import model, trim  # noqa: E402

GRID = np.arange(-40.0, 85.5, 1.0)
DRIFT_LIMIT = 50.0
STEP_LIMIT = 20.0
SPAN_LIMIT = 100.0


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_fits(folder):
    """[(run, Reference, record)] from every model.json under folder, run being the name of its
    run folder (tt, ss_cold, tt_sample_3, ...) and record the whole file. The stored offset
    already holds the loop error."""
    fits = []
    for path in sorted(Path(folder).rglob("model.json")):
        try:
            data = json.loads(path.read_text())
            fits.append((path.parent.name, model.from_dict(data["model"]), data))
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: not a model bench record ({error})") from None
    if not fits:
        raise ValueError(f"no model.json under {folder}")
    return fits


def runs_without_fit(folder):
    """Run folders under folder where the model bench left no model.json: failed runs."""
    return sorted(path.name for path in Path(folder).iterdir() if path.is_dir() and not (path / "model.json").exists())


def transistor_centre_drifts(samples):
    """Box drift of the transistors' centre-code curve in each fitted sample."""
    try:
        return np.array([trim.Curve(np.array(data["temps"]), np.array(data["transistor_centre"])).drift_ppm()
                         for _, _, data in samples])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"a sample's record lacks its centre-code curve ({error})") from None


def split_samples(fits):
    """(nominal fit, sample fits) of a mismatch run: one run folder without '_sample_' and the rest."""
    nominal = [fit for fit in fits if "_sample_" not in fit[0]]
    samples = [fit for fit in fits if "_sample_" in fit[0]]
    if len(nominal) != 1:
        raise ValueError(f"a mismatch run needs exactly one nominal fit, not {len(nominal)}")
    return nominal[0], samples


# ----------------------------------------------------------------------------
# Figures of one model
# ----------------------------------------------------------------------------

def summary(reference):
    """The trim search's figures, and the production trim's from the centre code at its two test
    temperatures."""
    curves = reference.curves(GRID)
    figures = trim.figures(curves)
    readings = dict(zip(trim.TEST_TEMPS, reference.vref(trim.CENTRE, np.array(trim.TEST_TEMPS))))
    figures.update(trim.tester_figures(curves, {temp: float(volts) for temp, volts in readings.items()}))
    figures["curves"] = curves
    return figures


def trim_record(fits, label):
    lines = [f"# Model trim record", "", f"Run: {label}.", "",
             "Every code was solved by the model on a 1 C grid from -40 to 85 C at each corner, from the",
             "parameters that the model bench fitted there. Figures are from the model, not the transistors.", ""]
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    for corner, reference, _ in sorted(fits, key=lambda fit: (order.get(fit[0], 3), fit[0])):
        result = summary(reference)
        curves = result["curves"]
        centre = curves[trim.CENTRE].tempco_ppm()
        lines += [f"## {corner}", "",
                  f"The search picks code {result['code']:04b} with a drift of {result['drift_ppm']:.2f} ppm/C, and "
                  f"the production trim picks code {result['tester_code']:04b} with a drift of "
                  f"{result['tester_drift_ppm']:.2f} ppm/C. "
                  f"The largest step between codes is {result['step_max_ppm']:.2f} ppm/C and the coefficients "
                  f"span {result['span_low_ppm']:+.1f} to {result['span_high_ppm']:+.1f} ppm/C about the centre code.", "",
                  "The table lists each code.", "",
                  "| Code | VREF at 27 C (V) | Coefficient (ppm/C) | From centre (ppm/C) | Drift (ppm/C) |",
                  "|---|---|---|---|---|"]
        for code, curve in curves.items():
            lines.append(f"| {code:04b} | {curve.at(27.0):.5f} | {curve.tempco_ppm():+.2f} | "
                         f"{curve.tempco_ppm() - centre:+.2f} | {curve.drift_ppm():.2f} |")
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# Terms drawn together, each as (term of the Reference, its coefficient). The unit fits are
# among them because each sample fits its terms against its own units, so the two move together.
DRAWN = {"loop_offset_v": ("offset", "c0"), "loop_slope_v": ("offset", "c1"),
         "buffer_v": ("buffer", "c0"), "buffer_slope_v": ("buffer", "c1"),
         "mirror": ("mirror", "c0"), "mirror_slope": ("mirror", "c1"), "mirror_curve": ("mirror", "c2"),
         "q1_log_is": ("q1", "saturation_a"), "q2_log_is": ("q2", "saturation_a"),
         "q3_log_is": ("q3", "saturation_a"), "unit_log_r": ("unit", "r0")}
LOGARITHMIC = ("saturation_a", "r0")


def coefficient(reference, term, part):
    value = getattr(getattr(reference, term), part)
    return math.log(value) if part in LOGARITHMIC else value


def spreads(fits):
    """Mean and standard deviation of each mismatch term over the fitted samples, and the
    covariance of the terms in DRAWN, in that order."""
    if len(fits) < 5:
        raise ValueError(f"{len(fits)} fitted samples; the spread needs at least 5")
    terms = {name: [coefficient(ref, term, part) for _, ref, _ in fits] for name, (term, part) in DRAWN.items()}
    terms["lsb"] = [ref.lsb.c0 for _, ref, _ in fits]
    spread = {name: (float(np.mean(values)), float(np.std(values, ddof=1))) for name, values in terms.items()}
    spread["covariance"] = np.cov(np.array([terms[name] for name in DRAWN]))
    return spread


def draw(nominal, spread, generator):
    """One mismatch sample of the nominal model: the terms of DRAWN shifted together by a normal
    draw of their covariance, and each trim leg of k units by the unit's relative spread over the
    square root of k."""
    shifts = generator.multivariate_normal(np.zeros(len(DRAWN)), spread["covariance"])
    changed = {}
    for (term, part), shift in zip(DRAWN.values(), shifts):
        current = changed.get(term, getattr(nominal, term))
        value = getattr(current, part)
        value = value * math.exp(shift) if part in LOGARITHMIC else value + float(shift)
        changed[term] = replace(current, **{part: value})
    unit_sigma = spread["lsb"][1] / spread["lsb"][0]
    legs = tuple(weight * (1 + generator.normal(0.0, unit_sigma / np.sqrt(weight))) for weight in nominal.legs)
    return replace(nominal, legs=legs, **changed)


def mismatch_record(fits, nominal, count, seed, label, failed=(), centre_drifts=()):
    spread = spreads(fits)
    generator = np.random.default_rng(seed)
    results = [summary(draw(nominal, spread, generator)) for _ in range(count)]
    drift = np.array([result["drift_ppm"] for result in results])
    tester = np.array([result["tester_drift_ppm"] for result in results])
    moved = np.array([result["tester_code"] != result["code"] for result in results])
    step = np.array([result["step_max_ppm"] for result in results])
    low = np.array([result["span_low_ppm"] for result in results])
    high = np.array([result["span_high_ppm"] for result in results])
    untrimmed = np.array([result["drift_untrimmed_ppm"] for result in results])
    vref = np.array([result["vref_untrimmed_v"] for result in results])

    def row(name, values, limit, fails, digits=2):
        numbers = " | ".join(f"{value:.{digits}f}" for value in
                             (np.mean(values), np.std(values), np.min(values), np.max(values)))
        return f"| {name} | {numbers} | {limit} | {int(np.sum(fails))} |"

    lines = ["# Model mismatch record", "", f"Run: {label}.", "",
             f"{len(fits)} mismatch samples of the model bench gave the spread of each fitted term below. "
             f"{count} samples were then drawn from those spreads with seed {seed}, each searched on a 1 C grid "
             "from -40 to 85 C. Figures are from the model, not the transistors.", "",
             *([f"The model bench gave no fit in {len(failed)} run folders ({', '.join(failed)}), whose samples "
                "are left out; their logs name the cause.", ""] if failed else []),
             "The loop offset's level and slope, the buffer offset, the mirror ratio and the unit fits of the pnp "
             "and resistor units are drawn together from their covariance over the fitted samples, because each "
             "sample's terms are fitted against its own units. Each trim leg is drawn apart. "
             "The fitted terms at 27 C are listed below.", "",
             "| Term | Mean | Standard deviation |", "|---|---|---|"]
    labels = {"loop_offset_v": ("PTAT loop offset, Vos and the pnp and resistor mismatch (uV)", 1e6),
              "loop_slope_v": ("slope of the PTAT loop offset (uV/C)", 1e6),
              "buffer_v": ("buffer offset (uV)", 1e6), "mirror": ("output mirror ratio m_out", 1),
              "lsb": ("LSB ratio m_lsb", 1)}
    for name, (label, scale) in labels.items():
        mean, sigma = spread[name]
        lines.append(f"| {label} | {mean * scale:.6g} | {sigma * scale:.4g} |")
    lines += ["", "The drawn samples give the figures below. The last column counts the samples that miss the limit.", "",
              "| Figure | Mean | Standard deviation | Least | Most | Limit | Misses |", "|---|---|---|---|---|---|---|",
              row("drift after trim (ppm/C)", drift, f"at most {DRIFT_LIMIT:g}", drift > DRIFT_LIMIT),
              row("drift after the production trim (ppm/C)", tester, f"at most {DRIFT_LIMIT:g}", tester > DRIFT_LIMIT),
              row("largest trim step (ppm/C)", step, f"at most {STEP_LIMIT:g}", step > STEP_LIMIT),
              row("lowest coefficient from centre (ppm/C)", low, f"at most -{SPAN_LIMIT:g}", low > -SPAN_LIMIT),
              row("highest coefficient from centre (ppm/C)", high, f"at least {SPAN_LIMIT:g}", high < SPAN_LIMIT),
              row("drift at the centre code (ppm/C)", untrimmed, "reported", np.zeros(count)),
              row("VREF at 27 C, centre code (V)", vref, "reported", np.zeros(count), digits=4), "",
              f"The production trim chose another code than the search in {int(moved.sum())} of {count} samples.", ""]
    if len(centre_drifts):
        lines += [f"As a check of the draw, the transistors of the {len(centre_drifts)} fitted samples give a drift at "
                  f"the centre code of {np.mean(centre_drifts):.2f} ppm/C on average, with a standard deviation of "
                  f"{np.std(centre_drifts):.2f} and a most of {np.max(centre_drifts):.2f} ppm/C, on their 12.5 C grid.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=["trim", "mismatch"])
    parser.add_argument("folder", help="folder holding the model bench's run folders")
    parser.add_argument("output", help="Markdown file to write")
    parser.add_argument("--label", required=True, help="the run, as the record names it")
    parser.add_argument("--count", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    fits = read_fits(arguments.folder)
    if arguments.record == "trim":
        text = trim_record(fits, arguments.label)
    else:
        nominal, samples = split_samples(fits)
        text = mismatch_record(samples, nominal[1], arguments.count, arguments.seed, arguments.label,
                               runs_without_fit(arguments.folder), transistor_centre_drifts(samples))
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
