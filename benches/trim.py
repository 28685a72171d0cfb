#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py: output over temperature at every trim code
# ----------------------------------------------------------------------------
"""Command bench. Runs all 16 codes from -40 to 85 C in one ngspice run, so every code
sees the same mismatch sample, and prints the trim search's figures. VREF09 is read at every
point too, and its drift is printed at the code that the search picks for VREF. The same run solves
the centre code at the production trim's test temperatures that the grid lacks, and the
bench prints the code and drift of the production trim beside those of the search.

Each temperature starts from node sets on every circuit node, taken from a seed: an op of the
centre code at the nearest of SEED_TEMPS, solved first in a run of its own. Newton then converges in
about twenty iterations at every code, where the few node sets of the seed run take some six hundred
through gmin stepping. The trim inputs, their level receivers and the trim legs' switches have no
node set, since they follow the code.

--step sets the temperature step in C. CI runs 12.5 C; 5 C is the fine grid of the
trim-fine make target."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sitreftrim import trim  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from checked_op import node_sets, read_raw  # noqa: E402
from final_value import signoff_files  # noqa: E402

TEMP_RANGE = (-40.0, 85.0)
CI_STEP = 12.5
VFLT_ERROR = 2e-3
VBG_WINDOW = (0.8, 1.2)
TAP_RATIO = (0.85, 0.95)
BAD_POINT = (f"abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt {VFLT_ERROR} or v(xdut.xbody.vbg) lt {VBG_WINDOW[0]}"
             f" or v(xdut.xbody.vbg) gt {VBG_WINDOW[1]}"
             f" or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt {VFLT_ERROR}")
SETTLE = "300u"

# Seed temperatures. Node sets from 22.5 C give Newton about 20 iterations from -15 to 85 C but some
# 900 at -40 C; those from -40 C serve -40 to 10 C.
SEED_TEMPS = (-40.0, 22.5)

# Nodes that follow the trim code: the trim pins, their level receivers and the trim legs
TRIM_NODE = re.compile(r"^v\(t[0-3](_s)?\)$|^v\(xdut\.xbody\.t[0-3]_a\)$|\.xrx_t[0-3]\.|\.xtrim\.")

# The seed run's few node sets, on the loop's nodes
SEED_SETS = """.nodeset v(xdut.xbody.vbg)=1.0 v(xdut.vflt)=1.0 v(vref)=1.0 v(xdut.va)=0.65
+        v(xdut.vb)=0.65 v(xdut.vbp)=0.65 v(xdut.xbody.vbpc)=0.5
+        v(xdut.xbody.vbg09)=0.9 v(xdut.vflt09)=0.9 v(vref09)=0.9"""

# Nodes written at every point, both filter nodes and their sources among them for the check
PROBES = {"vref": "v(vref)", "vflt": "v(xdut.vflt)", "vbg": "v(xdut.xbody.vbg)",
          "vref09": "v(vref09)", "vflt09": "v(xdut.vflt09)", "vbg09": "v(xdut.xbody.vbg09)"}


def off_point(vflt, vbg):
    """True for a point whose filter node has left vbg or whose vbg has left its window."""
    return abs(vflt - vbg) > VFLT_ERROR or not VBG_WINDOW[0] < vbg < VBG_WINDOW[1]


def off_tap(vflt09, vbg09, vbg):
    """True for a point whose second filter node has left the tap, or whose tap is not near nine
    tenths of vbg."""
    return abs(vflt09 - vbg09) > VFLT_ERROR or not TAP_RATIO[0] < vbg09 / vbg < TAP_RATIO[1]


def temperatures(step):
    """Temperatures from -40 to 85 C at step, both ends included. Raises ValueError otherwise."""
    low, high = TEMP_RANGE
    count = (high - low) / step if step > 0 else 0.5
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise ValueError(f"a step of {step} C does not divide {low:g} to {high:g} C")
    return [low + index * step for index in range(round(count) + 1)]


def circuit(header, netlist, vccd, sets=SEED_SETS):
    """Lines of the bench's circuit, up to its control section, with node sets sets."""
    lines = [
        "* sitreftrim trim sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/sitreftrim_analog.spice"',
        "",
        f'.include "{ROOT}/benches/include/pins.inc"',
        "",
        "xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog",
        "vdda   vdda   0      {vdd}",
        f"vccd   vccd   0      {vccd}",
        f"ven    en_s   0      {vccd}",
        "",
        "* Both bypasses closed, so each filter node is tied to its source through",
        "* the switch and no point can settle on a false state of the res_xhigh_po",
        "* body. The open-bypass leakage error is read apart, by the leakage bench.",
        "* EN09 and byp09 follow EN and byp on the instance line, so VREF09 is read",
        "* through the second buffer at every point.",
        f"vbyp   byp_s  0      {vccd}",
    ]
    lines += [f"vt{bit}    t{bit}_s   0      0" for bit in range(4)]
    lines += [
        "",
        "* The bandgap has more than one operating point. A .dc sweep of",
        "* temperature starts each point from scratch, with the node sets at its first",
        "* point only, so every temperature is a separate op, each steered by them.",
        "* Gmin stepping can still land on a false state (vbg or vflt off), and such a",
        "* point is solved again by source stepping, or else settled by a 300 us",
        "* power-up transient whose last point is taken.",
        sets,
        "",
        ".option klu",
        "",
        "* Most points from the few node sets fail plain Newton iteration and go to",
        "* dynamic gmin stepping. With the default factor of 10 about a third of them",
        "* fail that too and fall back to true gmin stepping, which takes most of the",
        "* run. A factor of 3 reaches the same points, to 1 nV, without the fallback.",
        ".option gminfactor=3",
        "",
        "* Newton stops once a step moves every node by less than reltol of its",
        "* voltage. From the seed's node sets it stops after a few steps, and with",
        "* the configuration's 1e-4 (100 uV at 1 V) a point read up to 20 uV off, a",
        "* 20 ppm notch in a curve read to a fraction of a ppm. At 1e-6 every point",
        "* agrees to 1 uV with the same point solved from the few node sets.",
        ".option reltol=1e-6",
        "",
    ]
    return lines


def deck(header, netlist, vccd, temps, codes=trim.CODES, probes=PROBES, tester=(), sets=SEED_SETS):
    """The sweep of codes at temps, and of the centre code at the tester temperatures tester, each
    point appended to points.dat or tester.dat."""
    lines = circuit(header, netlist, vccd, sets) + [
        ".control",
        "set appendwrite",
        "set wr_singlescale",
    ]
    for code in codes:
        lines += sweep(code, vccd, temps, "points", probes)
    lines += sweep(trim.CENTRE, vccd, list(tester), "tester", probes)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_deck(header, netlist, vccd, temps=SEED_TEMPS):
    """Ops of the centre code at each of temps, from the few node sets, written to seed_N.raw."""
    lines = circuit(header, netlist, vccd) + [".control", "set filetype=ascii"]
    lines += [f"alter vt{bit} dc = {vccd if trim.CENTRE >> bit & 1 else 0}" for bit in range(4)]
    for index, temp in enumerate(temps):
        lines += [f"option temp = {temp:g}", "op", f"write seed_{index}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_sets(voltages):
    """Node sets of a seed, without the nodes that follow the trim code. Raises ValueError for a
    seed whose filter nodes or tap are off their operating point."""
    try:
        vflt, vbg = voltages["v(xdut.vflt)"], voltages["v(xdut.xbody.vbg)"]
        vflt09, vbg09 = voltages["v(xdut.vflt09)"], voltages["v(xdut.xbody.vbg09)"]
    except KeyError as missing:
        raise ValueError(f"the seed has no {missing}") from None
    if off_point(vflt, vbg) or off_tap(vflt09, vbg09, vbg):
        raise ValueError(f"the seed is off its operating point: vflt {vflt:.4g} V, vbg {vbg:.4g} V")
    return node_sets({name: value for name, value in voltages.items() if not TRIM_NODE.search(name)})


def nearest_seed(temp, seeds=SEED_TEMPS):
    """Index of the seed temperature nearest temp, the lower one on a tie."""
    return min(range(len(seeds)), key=lambda index: (abs(seeds[index] - temp), seeds[index]))


def extra_temps(temps):
    """Test temperatures of the production trim that the grid lacks."""
    return [temp for temp in trim.TEST_TEMPS if temp not in temps]


def sweep(code, vccd, temps, name, probes=PROBES):
    """Control lines that solve one code at each of temps and append the probes' values at each
    point to name.dat.

    Retries are echoed under the name, so those of the grid can be counted apart."""
    if not temps:
        return []
    lines = [f"alter vt{bit} dc = {vccd if code >> bit & 1 else 0}" for bit in range(4)]
    temp_list = " ".join(f"{temp:g}" for temp in temps)
    label = "" if name == "points" else f"{name}_"
    lines += [
        f"foreach temp_c {temp_list}",
        "  option temp = $temp_c",
        "  op",
        f"  if {BAD_POINT}",
        f"    echo {label}retry {code} $temp_c",
        "    option gminsteps = 0",
        "    op",
        "    option gminsteps = 10",
        "  end",
        f"  if {BAD_POINT}",
        f"    echo {label}settle {code} $temp_c",
        f"    tran 1u {SETTLE} uic",
        "    let last = length(time) - 1",
    ]
    lines += [f"    let p_{probe} = {node}[last]" for probe, node in probes.items()]
    lines += ["  else"]
    lines += [f"    let p_{probe} = {node}" for probe, node in probes.items()]
    lines += [
        "  end",
        "  set source = $curplot",
        "  setplot new",
        f"  let code = {code}",
        "  let temp_now = $temp_c",
    ]
    lines += [f"  let {probe}_now = {{$source}}.p_{probe}" for probe in probes]
    lines += [
        f"  wrdata {name}.dat code temp_now " + " ".join(f"{probe}_now" for probe in probes),
        "  destroy all",
        "end",
    ]
    return lines


def read_points(text, temps, codes=trim.CODES, probes=PROBES):
    """(code, temp, value, ...) rows from wrdata lines, each led by its plot's scale, with one
    value for each of probes in its order (vref, vflt, vbg, vref09, vflt09, vbg09 by default).

    Every one of codes must appear at every temperature of temps exactly once."""
    columns = 3 + len(probes)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ValueError(f"line {number}: {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words][1:]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
        code = int(round(values[0]))
        if code != values[0] or code not in codes:
            raise ValueError(f"line {number}: {values[0]} is not a trim code of this file")
        rows.append((code, *values[1:]))
    seen = sorted((code, temp) for code, temp, *_ in rows)
    wanted = sorted((code, temp) for code in codes for temp in temps)
    if seen != wanted:
        raise ValueError(f"{len(rows)} points, not one for each of {len(codes)} codes at {len(temps)} temperatures")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=CI_STEP, help="temperature step in C")
    temps = temperatures(parser.parse_args().step)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    # wrdata appends, so files left by an earlier run must go
    for name in ("points.dat", "tester.dat"):
        (folder / name).unlink(missing_ok=True)

    # Same compatibility mode as the deck benches, and one thread a run
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    header, netlist = signoff_files(folder)
    logs = []

    def ngspice(name, text):
        (folder / name).write_text(text)
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
        logs.append(f"* {name}\n{done.stdout}{done.stderr}")
        (folder / "trim.log").write_text("".join(logs))
        if done.returncode != 0:
            sys.exit(f"ngspice failed on {name} with exit code {done.returncode}; see trim.log")
        return done.stdout.splitlines()

    # Seeds. One that is off its point leaves its temperatures with the few node sets.
    for index in range(len(SEED_TEMPS)):
        (folder / f"seed_{index}.raw").unlink(missing_ok=True)
    ngspice("trim_seed.sp", seed_deck(header, netlist, vccd))
    sets = []
    for index, temp in enumerate(SEED_TEMPS):
        try:
            sets.append(seed_sets(read_raw((folder / f"seed_{index}.raw").read_text())))
        except (OSError, ValueError) as error:
            print(f"note: no seed at {temp:g} C ({error}); its temperatures start from the few node sets")
            sets.append(SEED_SETS)

    extra = extra_temps(temps)
    lines = []
    for index, temp in enumerate(SEED_TEMPS):
        group = [t for t in temps if nearest_seed(t) == index]
        tester = [t for t in extra if nearest_seed(t) == index]
        if group or tester:
            lines += ngspice(f"trim_{index}.sp", deck(header, netlist, vccd, group, tester=tester, sets=sets[index]))
    print(f"op_retries = {sum(line.startswith('retry ') for line in lines)}")
    print(f"op_settled = {sum(line.startswith('settle ') for line in lines)}")

    points = read_points((folder / "points.dat").read_text(), temps)
    if extra:
        points_extra = read_points((folder / "tester.dat").read_text(), extra, (trim.CENTRE,))
    else:
        points_extra = []
    for code, temp, vref, vflt, vbg, _, vflt09, vbg09 in points + points_extra:
        if off_point(vflt, vbg):
            sys.exit(f"filter node off its operating point at code {code}, {temp:g} C: vflt {vflt:.4g} V, vbg {vbg:.4g} V")
        if off_tap(vflt09, vbg09, vbg):
            sys.exit(f"second filter node off its operating point at code {code}, {temp:g} C: "
                     f"vflt09 {vflt09:.4g} V, vbg09 {vbg09:.4g} V, vbg {vbg:.4g} V")
    records = [(code, temp, vref) for code, temp, vref, *_ in points]
    curves = trim.curves_from_rows(records)
    result = trim.figures(curves)
    records09 = [(code, temp, vref09) for code, temp, _, _, _, vref09, _, _ in points]
    result.update(trim.second_output_figures(curves, trim.curves_from_rows(records09)))
    for name, rows in (("curves.csv", records), ("curves09.csv", records09)):
        with open(folder / name, "w") as handle:
            handle.write("code,temp_c,vref_v\n" + "".join(f"{c},{t:g},{v:.9g}\n" for c, t, v in rows))

    # production trim from the centre code at the test temperatures
    readings = {temp: vref for code, temp, vref, *_ in points + points_extra
                if code == trim.CENTRE and temp in trim.TEST_TEMPS}
    result.update(trim.tester_figures(curves, readings))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
