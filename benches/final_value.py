#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# final_value.py: settled output, then the macro's transient
# ----------------------------------------------------------------------------
"""Command bench. Solves the analog part alone with the bypass open at each code given, from a
power-up transient, and checks every point. A point that fails the check is settled instead by a
power-up transient from 0 V. Then runs the transient deck of the whole macro with
those outputs as the parameters final_CODE and final09_CODE (final_1000 and final09_1000 for
VREF and VREF09 at the centre code), and prints the figures that it prints.

    python3 benches/final_value.py benches/sequence.sp 1000 1001
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VFLT_ERROR = 2e-3
VBG_WINDOW = (0.9, 1.1)
SETTLE_US = 400
RAMP_US = 10
BYPASS_US = 60
LEAF_CELLS = ("bgr_core", "bgr_amp", "bgr_startup", "bias_gen", "ptat_trim", "rc_filter", "vref_buffer",
              "level_rx", "enable_and")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def parse_code(text):
    """A 4-bit trim code written as four binary digits. Raises ValueError otherwise."""
    if not re.fullmatch(r"[01]{4}", text):
        raise ValueError(f"{text!r} is not a 4-bit code such as 1000")
    return int(text, 2)


def final_deck(header, netlist, vdd, vccd, codes):
    lines = [
        "* sitreftrim settled output with the bypass open",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".include ../cells/sitreftrim_analog.spice",
        ".include include/pins.inc",
        "",
        "xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog",
        "vdda   vdda   0      dc {vdd} pwl(0 {vdd} 1 {vdd})",
        "vccd   vccd   0      {vccd}",
        "ven    en_s   0      {vccd}",
        "vbyp   byp_s  0      dc 0 pwl(0 0 1 0)",
    ]
    lines += [f"vt{bit}    t{bit}_s   0      0" for bit in range(4)]
    lines += [
        "",
        ".control",
        "* Every point comes from a 300 us power-up transient with the start-up",
        "* circuit acting, which leaves the open filter 15 time constants.",
        "optran 0 0 0 1u 300u 0",
    ]
    for code in codes:
        name = f"final_{code:04b}"
        name09 = f"final09_{code:04b}"
        settled = f"settled_{code:04b}"
        lines += [f"alter vt{bit} dc = {vccd if code >> bit & 1 else 0}" for bit in range(4)]
        off = (f"abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt {VFLT_ERROR} or v(xdut.xbody.vbg) lt {VBG_WINDOW[0]}"
               f" or v(xdut.xbody.vbg) gt {VBG_WINDOW[1]} or v(xdut.xbody.byp_a) gt 0.1"
               f" or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt {VFLT_ERROR} or v(xdut.xbody.byp09_a) gt 0.1")
        lines += [
            "op",
            f"let {name} = v(vref)",
            f"let {name09} = v(vref09)",
            f"if {off}",
            "* The filter resistor's model can put the last Newton step of the",
            "* transient op on a false state that a transient never leaves, and a",
            "* Newton point solved from that state can land on another. The point is",
            "* then settled by a power-up transient from every node at 0 V (uic),",
            f"* with VDDA rising over {RAMP_US} us and the bypass closed until {BYPASS_US} us.",
            f"  alter @vdda[pwl] = [ 0 0 {RAMP_US}u {vdd} ]",
            f"  alter @vbyp[pwl] = [ 0 {vccd} {BYPASS_US}u {vccd} {BYPASS_US + 0.01}u 0 ]",
            f"  tran 0.5u {SETTLE_US}u uic",
            f"  alter @vdda[pwl] = [ 0 {vdd} 1 {vdd} ]",
            "  alter @vbyp[pwl] = [ 0 0 1 0 ]",
            "  let vflt_end = -1",
            "  let vbg_end = -1",
            "  let vref_end = -1",
            "  let vref09_end = -1",
            "  let vflt09_end = -1",
            "  let vbg09_end = -1",
            f"  meas tran vflt_end avg v(xdut.vflt) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  meas tran vbg_end avg v(xdut.xbody.vbg) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  meas tran vref_end avg v(vref) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  meas tran vref09_end avg v(vref09) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  meas tran vflt09_end avg v(xdut.vflt09) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  meas tran vbg09_end avg v(xdut.xbody.vbg09) from={SETTLE_US - 10}u to={SETTLE_US}u",
            f"  if abs(vflt_end - vbg_end) gt {VFLT_ERROR} or vbg_end lt {VBG_WINDOW[0]} or vbg_end gt {VBG_WINDOW[1]}"
            f" or abs(vflt09_end - vbg09_end) gt {VFLT_ERROR}",
            f"    echo Error: code {code:04b} off its operating point",
            "    quit 1",
            "  end",
            f"  let {name} = vref_end",
            f"  let {name09} = vref09_end",
            f"  let {settled} = 1",
            f"  print {settled}",
            "end",
            f"print {name} {name09}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(body, header, netlist, finals, finals09=None):
    """The deck body with the models, the cells and the final values of both outputs after its
    title line."""
    title, _, rest = body.partition("\n")
    if not title.startswith("*") or not rest:
        raise ValueError("the deck has no title line")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param final_{code:04b} = {value:.9g}" for code, value in sorted(finals.items())]
    lines += [f".param final09_{code:04b} = {value:.9g}" for code, value in sorted((finals09 or {}).items())]
    return "\n".join(lines) + "\n" + rest


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def figures(text):
    """{name: value} of every 'name = number' line. A name printed twice raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = value
    return found


def finals_from(text, codes, prefix="final"):
    """{code: volts} for every code, each printed once as PREFIX_CODE (final_1000 for VREF at
    the centre code, final09_1000 for VREF09). Raises ValueError otherwise."""
    found = figures(text)
    finals = {}
    for code in codes:
        name = f"{prefix}_{code:04b}"
        if name not in found:
            raise ValueError(f"{name} was not printed")
        value = found[name]
        if not math.isfinite(value) or not 0.5 < value < 1.5:
            raise ValueError(f"{name} = {value} is no reference output")
        finals[code] = value
    return finals


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def attempt(directory, deck_name, text):
    """Runs ngspice on text in directory. Returns (stdout, None), or (stdout, what failed) when
    ngspice exits non-zero or prints an error line."""
    deck = directory / deck_name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        return done.stdout, f"{deck_name}: ngspice exit code {done.returncode}; {errors[:1]}; see {deck.with_suffix('.log')}"
    return done.stdout, None


def run(folder, deck_name, text):
    """Runs ngspice on text in folder/benches and returns its output. Exits on any failure."""
    stdout, failure = attempt(folder / "benches", deck_name, text)
    if failure:
        sys.exit(failure)
    return stdout


def signoff_files(folder):
    """The model header and the cell netlist of the run. A configuration that lists some of the
    leaf cells gives only those in $SIGNOFF_NETLIST, so the others are added from build/subckt, as
    schematics, in a copy written to folder. Raises FileNotFoundError for a cell that is in
    neither."""
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    if not missing:
        return header, str(netlist)
    parts = [text] + [(ROOT / "build" / "subckt" / f"{cell}.spice").read_text() for cell in missing]
    complete = folder / "cells_complete.spice"
    complete.write_text("\n".join(parts))
    return header, str(complete)


def stage(folder):
    """The hand-written cells and the bench includes, laid out as in the project, with $ROOT set."""
    for source in list((ROOT / "cells").glob("*.spice")) + list((ROOT / "benches" / "include").glob("*.inc")):
        target = folder / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(source.read_text().replace("$ROOT", str(ROOT)))
    (folder / "benches" / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: final_value.py DECK CODE [CODE ...]")
    body = (ROOT / argv[0]).read_text()
    codes = [parse_code(word) for word in argv[1:]]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = signoff_files(folder)
    vdd, vccd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCCD"])

    stage(folder)
    settled = run(folder, "final.sp", final_deck(header, netlist, vdd, vccd, codes))
    finals = finals_from(settled, codes)
    finals09 = finals_from(settled, codes, "final09")
    for code in sorted(finals):
        print(f"final_{code:04b} = {finals[code]:.9g}")
        print(f"final09_{code:04b} = {finals09[code]:.9g}")
    output = run(folder, Path(argv[0]).name, transient_deck(body, header, netlist, finals, finals09))
    for name, value in figures(output).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
