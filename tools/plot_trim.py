#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_trim.py: output over temperature at every trim code
# ----------------------------------------------------------------------------
"""Usage: plot_trim.py CURVES_CSV OUT_PNG TITLE

CURVES_CSV is the curves.csv that the trim bench writes in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sitreftrim import trim  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    curves = trim.read_csv(sys.argv[1])
    best = trim.search(curves)
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for code, curve in curves.items():
        width = 2.0 if code in (best, trim.CENTRE) else 0.8
        label = f"{code:04b}" if code in (0, best, trim.CENTRE, 15) else None
        axes.plot(curve.temps, curve.volts * 1e3, linewidth=width, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(sys.argv[3], fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="TRIM", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
