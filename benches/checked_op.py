#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# checked_op.py: deck run from a Newton operating point
# ----------------------------------------------------------------------------
"""Command bench. Settles the deck's circuit by a 300 us power-up transient with the start-up
circuit acting and the filter bypasses closed, writes every circuit node of that state as a
node set, and runs the deck with those node sets. The deck's own control section then solves a plain Newton operating point,
with the transient fallback turned off, checks it, and measures. The transient's last step is
no DC solution, and small-signal figures taken there (the pnp conductances above all) read
off, so every analysis of the deck starts from the Newton point.

    python3 benches/checked_op.py benches/noise.sp
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from final_value import FIGURE, ROOT, attempt, run, signoff_files, stage  # noqa: E402
from sitreftrim import noise  # noqa: E402

# The transient settles the macro from power-up with the bypasses closed, so the filter nodes
# are tied to their sources through real switches and the filter resistors' bodies have no
# false state to settle in. The deck then opens them and checks its own point.
SEED_CONTROL = """.control
{closing}optran 0 0 0 {step} 300u 0
op
set filetype=ascii
write seed.raw
quit
.endc
.end
"""
SEED_ONLY = ("byp",)
BYPASS_SOURCE = re.compile(r"^(vbyp\w*)\s", re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def split_control(body):
    """(circuit, control) of a deck: the text before its .control line, and from it on."""
    match = re.search(r"^\.control\s*$", body, re.MULTILINE)
    if not match:
        raise ValueError("the deck has no .control section")
    return body[:match.start()], body[match.start():]


PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


def header_params(header_text):
    """Names of the parameters that the run's header sets (vdd, vccd, iload and the like)."""
    return {match.group(1).lower() for line in header_text.splitlines() if (match := PARAM.match(line))}


def without_params(body, names):
    """The deck without its own .param lines for names that the header sets, so that a value of
    the run (a swept load current, say) is not overridden by the deck's default."""
    kept = [line for line in body.splitlines(keepends=True)
            if not ((match := PARAM.match(line)) and match.group(1).lower() in names)]
    return "".join(kept)


def with_header(body, header, netlist, extra=""):
    """The deck with the models, the cells and extra lines after its title line."""
    title, _, rest = body.partition("\n")
    if not title.startswith("*") or not rest:
        raise ValueError("the deck has no title line")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', extra]) + "\n" + rest


def bypass_sources(body, folder=ROOT / "benches"):
    """Names of the bypass sources that the deck or its includes define, in order."""
    texts = [body]
    for include in re.findall(r"^\.include\s+(\S+)", body, re.MULTILINE):
        path = folder / include.strip('"')
        if path.suffix == ".inc" and path.is_file():
            texts.append(path.read_text())
    names = []
    for text in texts:
        names += [name.lower() for name in BYPASS_SOURCE.findall(text) if name.lower() not in names]
    return names


# Time steps of the settling transient, tried in turn. One step can stall or fail with
# "timestep too small" at a corner where another runs through.
SEED_STEPS = ("100n", "1u", "50n")


def seed_deck(body, header, netlist, vccd, closed=(), step=SEED_STEPS[0]):
    """The deck's circuit with a control section that settles it, bypass sources closed."""
    circuit, _ = split_control(body)
    closing = "".join(f"alter {name} dc = {vccd:g}\n" for name in closed)
    return with_header(circuit + SEED_CONTROL.format(closing=closing, step=step), header, netlist)


def seed(directory, body, header, netlist, vccd):
    """{vector: volts} of the settled circuit, run in directory, with each step of SEED_STEPS in
    turn until one runs through. Exits when none does."""
    failures = []
    for step in SEED_STEPS:
        (directory / "seed.raw").unlink(missing_ok=True)
        _, failure = attempt(directory, "seed.sp", seed_deck(body, header, netlist, vccd, bypass_sources(body), step))
        if not failure:
            return read_raw((directory / "seed.raw").read_text())
        failures.append(f"step {step}: {failure}")
    sys.exit("no settling transient ran through: " + " | ".join(failures))


def checked_deck(body, header, netlist, voltages):
    return with_header(body, header, netlist, node_sets(voltages))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def read_raw(text):
    """{vector: value} of an ASCII raw file of one operating point. Raises ValueError otherwise."""
    names, values = noise.read_raw(text)
    if values.shape[0] != 1:
        raise ValueError(f"{values.shape[0]} points where an operating point has one")
    point = {}
    for name, value in zip(names, values[0]):
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        point[name] = float(value)
    return point


# A device's own nodes carry a suffix after '#' (m.x1.msky130_fd_pr__nfet_01v8#body). Nets that
# Magic names in an extracted cell end in '#' (x1.a_n771_18689#) and are circuit nodes.
DEVICE_NODE = re.compile(r"#\w")


def node_sets(voltages, skip=SEED_ONLY):
    """.nodeset lines for every circuit node, those of extracted cells included. Device-internal
    nodes and currents have none, and neither have the nodes of the bypass path, whose logic the
    deck turns from the seed's state: a level receiver's latch held at its other state keeps
    Newton from converging."""
    lines = [f".nodeset {name}={value:.9g}" for name, value in sorted(voltages.items())
             if name.startswith("v(") and not DEVICE_NODE.search(name) and not any(word in name for word in skip)]
    if not lines:
        raise ValueError("no node voltage to set")
    return "\n".join(lines)


def printed(text):
    """(name, value) of every 'name = number' line, in order. A bench that loops may print a
    name once at each step, and every value is handed on to be judged."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    if not found:
        raise ValueError("the deck printed no figure")
    return found


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: checked_op.py DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = signoff_files(folder)
    body = without_params((ROOT / argv[0]).read_text(), header_params(Path(header).read_text()))
    vccd = float(os.environ["SIGNOFF_VCCD"])

    stage(folder)
    voltages = seed(folder / "benches", body, header, netlist, vccd)
    output = run(folder, Path(argv[0]).name, checked_deck(body, header, netlist, voltages))
    for name, value in printed(output):
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
