#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py: parallel MOSFET units of an extracted netlist merged
# ----------------------------------------------------------------------------
"""Reads a flat netlist extracted by Magic and writes it with every group of parallel MOSFETs
of one size as a single instance, and without MOSFETs whose four terminals sit on one net. The
subcircuit takes the name and port order of the schematic's.

    python3 tools/merge_parallel.py build/extracted/bgr_core_flat.spice build/netlist/bgr_core.spice \
        build/extracted/bgr_core_merged.spice

A group of N units becomes one instance with m=N, which carries N times the current and
capacitance, and mult=N, which the kit's models use to scale mismatch as one device of N times
the gate area. Drain and source are interchangeable, so units drawn in either orientation
merge. Junction areas and perimeters are the group's mean. Magic writes the parasitic
capacitors in an order that changes from one extraction to the next, which moves the solver's
rounding and with it a sensitive operating point; they are written sorted by their nodes and
value and numbered again, so one layout gives one netlist. Every other line (bipolars,
resistors) is copied as it is."""

import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 4.3524k or 0.725. Raises ValueError otherwise."""
    lower = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SUFFIX[suffix]
    return float(lower)


def mosfet(words):
    """(name, nodes, model, parameters) of a kit MOSFET line, or None for any other line."""
    if not words or words[0][0] not in "Xx" or len(words) < 6:
        return None
    model = words[5]
    if "fet" not in model or any("=" in word for word in words[1:6]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        key, separator, value = word.partition("=")
        if not separator:
            raise ValueError(f"{words[0]}: {word!r} is not a parameter")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"{words[0]} already carries a multiplier")
    return words[0], words[1:5], model, parameters


def merge(lines):
    """The netlist lines with parallel MOSFETs merged and shorted ones dropped."""
    groups = OrderedDict()
    out = []
    for line in lines:
        parsed = mosfet(line.split())
        if parsed is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, body), model, parameters = parsed
        if drain == gate == source == body:
            continue
        if source < drain:
            drain, source = source, drain
            parameters = OrderedDict((SWAPPED.get(key, key), value) for key, value in parameters.items())
        size = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        key = (drain, gate, source, body, model, size)
        if key not in groups:
            groups[key] = (name, len(out), [])
            out.append(None)
        groups[key][2].append(parameters)
    for (drain, gate, source, body, model, size), (name, slot, members) in groups.items():
        count = len(members)
        words = [name, drain, gate, source, body, model]
        words += [f"{key}={value}" for key, value in size]
        for key in JUNCTION:
            values = [number(member.get(key, "0")) for member in members]
            words.append(f"{key}={sum(values) / count:.6g}")
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out[slot] = " ".join(words)
    return out


def capacitor(line):
    """(node, node, farads, value, comment) of a two-node capacitor line, nodes in order, or None.
    Magic marks a capacitor to a floating net with a comment after '$'."""
    body, dollar, comment = line.partition("$")
    words = body.split()
    if len(words) != 4 or words[0][0] not in "Cc" or any("=" in word for word in words):
        return None
    low, high = sorted(words[1:3])
    return low, high, number(words[3]), words[3], (dollar + comment).strip()


def sort_capacitors(lines):
    """The lines with the capacitors, in the slots that they held, sorted and numbered C0, C1, ..."""
    slots, capacitors = [], []
    for index, line in enumerate(lines):
        parsed = capacitor(line)
        if parsed is not None:
            slots.append(index)
            capacitors.append(parsed)
    out = list(lines)
    for count, (index, (low, high, _, value, comment)) in enumerate(zip(slots, sorted(capacitors))):
        out[index] = " ".join([f"C{count}", low, high, value] + ([comment] if comment else []))
    return out


def subckt_line(lines, source):
    """(index, name, ports) of the one .subckt line, which xschem writes commented as **.subckt."""
    found = [(index, line.split()) for index, line in enumerate(lines)
             if line.lower().lstrip("*").startswith(".subckt")]
    if len(found) != 1:
        raise ValueError(f"{source}: {len(found)} .subckt lines, not 1")
    index, words = found[0]
    if len(words) < 2:
        raise ValueError(f"{source}: .subckt line without a name")
    return index, words[1], words[2:]


def rename(lines, name, ports):
    """The lines with the .subckt and .ends lines giving name, and the ports in that order."""
    index, _, extracted_ports = subckt_line(lines, "extracted netlist")
    if sorted(extracted_ports) != sorted(ports):
        raise ValueError(f"extracted ports {' '.join(extracted_ports)} are not the schematic's {' '.join(ports)}")
    out = list(lines)
    out[index] = " ".join([".subckt", name] + list(ports))
    out = [f".ends {name}" if line.lower().startswith(".ends") else line for line in out]
    return out


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    extracted, schematic, target = sys.argv[1:]
    with open(extracted) as handle:
        lines = handle.readlines()
    with open(schematic) as handle:
        _, name, ports = subckt_line(handle.readlines(), schematic)
    try:
        merged = rename(sort_capacitors(merge(lines)), name, ports)
    except ValueError as error:
        sys.exit(f"{extracted}: {error}")
    header = f"* Generated by tools/merge_parallel.py from {extracted}, do not edit"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + merged) + "\n")


if __name__ == "__main__":
    main()
