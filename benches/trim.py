#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py: output over temperature at every trim code
# ----------------------------------------------------------------------------
"""Command bench. Runs all 16 codes from -40 to 85 C in one ngspice run, so every code
sees the same mismatch sample, and prints the trim search's figures."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import trim  # noqa: E402

TEMPS = "-40 85 5"
VFLT_ERROR = 2e-3


def deck(header, netlist, vccd):
    lines = [
        "* sitreftrim trim sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/sitreftrim_analog.spice"',
        "",
        f'.include "{ROOT}/benches/include/pins.inc"',
        "",
        "xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog",
        "vdda   vdda   0      {vdd}",
        f"vccd   vccd   0      {vccd}",
        f"ven    en_s   0      {vccd}",
        "vbyp   byp_s  0      0",
    ]
    lines += [f"vt{bit}    t{bit}_s   0      0" for bit in range(4)]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in trim.CODES:
        for bit in range(4):
            lines.append(f"alter vt{bit} dc = {vccd if code >> bit & 1 else 0}")
        lines += [f"dc temp {TEMPS}", f"wrdata code{code}.dat v(vref) v(xdut.vflt) v(xdut.xbody.vbg)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(path):
    """Rows of (temp, vref, vflt, vbg) that wrdata wrote for one code."""
    text = path.read_text().split("\n")
    names = text[0].split()
    if names[:1] != ["temp-sweep"] or len(names) != 4:
        raise ValueError(f"{path}: unexpected columns {names}")
    rows = [[float(word) for word in line.split()] for line in text[1:] if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise ValueError(f"{path}: garbled or empty")
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    (folder / "trim.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vccd))
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True, timeout=1500)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed with exit code {done.returncode}; see trim.log")

    records = []
    for code in trim.CODES:
        for temp, vref, vflt, vbg in read_code(folder / f"code{code}.dat"):
            if abs(vflt - vbg) > VFLT_ERROR or not 0.5 < vflt < 1.5:
                sys.exit(f"filter node off its operating point at code {code}, {temp:g} C: vflt {vflt:.4g} V, vbg {vbg:.4g} V")
            records.append((code, temp, vref))
    result = trim.figures(trim.curves_from_rows(records))
    with open(folder / "curves.csv", "w") as handle:
        handle.write("code,temp_c,vref_v\n" + "".join(f"{c},{t:g},{v:.9g}\n" for c, t, v in records))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
