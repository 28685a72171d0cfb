#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py: supply current of the whole macro, analog part and sequencer
# ----------------------------------------------------------------------------
"""Command bench. Runs the analog part's supply deck, then the routed sequencer on the kit's
cells, started in its state with both outputs up and clocked at 10 MHz, and prints the figures
of both with their sum, idd_total_ua: VDDA and VCCD with both outputs enabled, load current
excluded.

    python3 benches/supply.py
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from checked_op import header_params, printed, with_header, without_params  # noqa: E402
from final_value import ROOT, run, signoff_files, stage  # noqa: E402

STATE = ROOT / "build" / "sequencer" / "sequencer_state.txt"
PORTS = ("clk", "en", "en09", "core_ok", "trim_in0", "trim_in1", "trim_in2", "trim_in3",
         "bypass", "bypass09", "ready", "ready09", "trim0", "trim1", "trim2", "trim3")
DRIVEN = ("clk", "en", "en09", "core_ok", "trim_in0", "trim_in1", "trim_in2", "trim_in3")
INSTANCE = "xseq"


# ----------------------------------------------------------------------------
# Sequencer state
# ----------------------------------------------------------------------------

def read_state(text):
    """[(node, level, kind)] of a state table. Raises ValueError on a line that is not
    'node 0|1 kind', and when the table holds no flip-flop."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in ("0", "1") or words[2] not in ("q", "latch", "net", "port"):
            raise ValueError(f"state line not understood: {line!r}")
        rows.append((words[0], int(words[1]), words[2]))
    if not any(kind == "q" for _, _, kind in rows):
        raise ValueError("the state table holds no flip-flop")
    return rows


def path(node):
    return f"v({node})" if node in PORTS else f"v({INSTANCE}.{node})"


def initial_conditions(rows):
    """.ic lines for every node that no source drives, each at 0 V or VCCD."""
    return "\n".join(f".ic {path(node)}={'{vccd}' if level else '0'}"
                     for node, level, _ in rows if node not in DRIVEN)


def hold_checks(rows):
    """Control lines that count the flip-flops whose output moves by half the supply."""
    lines = ["let moved_flops = 0"]
    for node, _, kind in rows:
        if kind == "q":
            vector = path(node)
            lines += [f"if vecmax({vector}) - vecmin({vector}) gt 0.5*vccd_level",
                      "  let moved_flops = moved_flops + 1",
                      "end"]
    return "\n".join(lines)


def sequencer_deck(body, header, rows):
    """The sequencer deck with the models, the initial state and the hold checks."""
    marker = "* flip-flop checks\n"
    if marker not in body or "\n.control" not in body:
        raise ValueError("the sequencer deck has no control section or no flip-flop check marker")
    circuit, control = body.split("\n.control", 1)
    control = control.replace(marker, marker + hold_checks(rows) + "\n")
    text = circuit + "\n" + initial_conditions(rows) + "\n.control" + control
    title, _, rest = text.partition("\n")
    return "\n".join([title, f'.include "{header}"']) + "\n" + rest.replace("$ROOT", str(ROOT))


# ----------------------------------------------------------------------------
# Total
# ----------------------------------------------------------------------------

def total(figures):
    """VDDA and VCCD current with both outputs on, in uA: the analog part's both-on figures and
    the sequencer's. Raises ValueError when one is missing or not a finite current drawn."""
    parts = ("idd_both_ua", "iccd_both_ua", "iseq_ua")
    for name in parts:
        if name not in figures:
            raise ValueError(f"{name} was not printed")
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} = {figures[name]}")
    if figures["idd_both_ua"] <= 0 or figures["iseq_ua"] <= 0:
        raise ValueError("a supply current is not drawn from its supply")
    return sum(figures[name] for name in parts)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = signoff_files(folder)
    names = header_params(Path(header).read_text())
    stage(folder)

    analog = without_params((ROOT / "benches" / "supply.sp").read_text(), names)
    found = printed(run(folder, "supply.sp", with_header(analog, header, netlist)))
    logic = without_params((ROOT / "benches" / "sequencer_current.sp").read_text(), names)
    rows = read_state(STATE.read_text())
    found += printed(run(folder, "sequencer_current.sp", sequencer_deck(logic, header, rows)))

    figures = dict(found)
    if len(figures) != len(found):
        sys.exit("a figure was printed twice")
    figures["idd_total_ua"] = total(figures)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
