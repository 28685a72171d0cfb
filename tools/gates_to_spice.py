#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py: routed gate-level netlist as a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Writes the routed netlist of a block (structural Verilog of standard cells, as the flow
writes it) as one SPICE subcircuit of cell instances, with the wire capacitance of each net
from the flow's SPEF as one capacitor to ground, and the subcircuits of the cells that it uses
copied from the kit's SPICE library.

    python3 tools/gates_to_spice.py --verilog 6_final.v --spef 6_final.spef \
        --library sky130_fd_sc_hd.spice --name sequencer_gates \
        --ports "vccd vssd clk en en09 core_ok trim_in0 trim_in1 trim_in2 trim_in3 ..." \
        --out build/sequencer/sequencer_gates.spice

A pin that the netlist leaves open (an unused output, such as LO of a tie cell) gets a node of
its own. The first two ports are the power and ground of every cell (VPWR and VPB, VGND and VNB).
The others name the block's port bits, a bus bit trim_in[0] as trim_in0, and must name each
of them once. Any line that is not understood stops the script with an error.

With --vcd, --at and --state it also writes the logic state of the block at one instant of a
gate-level simulation (a VCD of the module's nets, the clock low at that instant), one line for
each node: the SPICE node, its level (0 or 1) and its kind. A port is "port", any other net of
the netlist "net", and a flip-flop's output "q" (a flip-flop that drives a port directly is
"q" as well). A flip-flop's slave latch holds its state on nodes inside the kit's cell,
which the VCD does not see, so those come from the output through the cell's own inverters, as
FLOP_NODES gives them, and are "latch". A bench starts the transistor-level block in that state
by initial conditions and checks that the flip-flops hold it."""

import argparse
import re
import sys

POWER = {"VPWR", "VPB"}

# Slave-latch nodes of each flip-flop, True where the node equals Q and False where it is its
# complement, read from the kit's netlists (dfrtp_1: Q = NOT a_1283_21#, a_1283_21# = NAND(a_1108_47#,
# RESET_B); dfstp_1: Q = NOT a_1602_47#, a_1602_47# = NOT a_1032_413#, a_1182_261# = NOT a_1032_413#).
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": {"a_1108_47#": True, "a_1283_21#": False},
    "sky130_fd_sc_hd__dfstp_1": {"a_1032_413#": True, "a_1182_261#": False, "a_1602_47#": False},
}
FLOP = re.compile(r"__(df|dl|sdf|edf|sdl)")
GROUND = {"VGND", "VNB"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"


class NetlistError(Exception):
    pass


def plain(name):
    """One spelling of a net name for Verilog and SPEF: escapes and the trailing blank gone."""
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "").strip()


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def statements(text):
    """The module's statements, comments removed, each without its semicolon."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    parts = []
    current = []
    for token in re.split(r"(\\\S+\s|;)", text):
        if token == ";":
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(token)
    rest = "".join(current).strip()
    if rest != "endmodule":
        raise NetlistError(f"netlist does not end with endmodule: {rest[:60]!r}")
    return parts


def read_verilog(text):
    """(module name, {port bit: direction}, [(cell, instance, {pin: net})])."""
    parts = statements(text)
    header = re.fullmatch(r"module\s+(\w+)\s*\(([^)]*)\)", parts[0], flags=re.S)
    if not header:
        raise NetlistError(f"no module header: {parts[0][:60]!r}")
    module = header.group(1)
    ports = {}
    instances = []
    for part in parts[1:]:
        words = part.split()
        if words[0] in ("input", "output", "inout"):
            declaration = re.fullmatch(r"(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)", part)
            if not declaration:
                raise NetlistError(f"port declaration not understood: {part!r}")
            direction, high, low, name = declaration.groups()
            if high is None:
                ports[name] = direction
            else:
                for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                    ports[f"{name}[{bit}]"] = direction
            continue
        if words[0] == "wire":
            if not re.fullmatch(r"wire\s+(?:\[\d+:\d+\]\s+)?" + IDENTIFIER, part.strip()):
                raise NetlistError(f"wire declaration not understood: {part!r}")
            continue
        instance = re.fullmatch(r"(\w+)\s+(" + IDENTIFIER + r")\s*\((.*)\)", part, flags=re.S)
        if not instance:
            raise NetlistError(f"statement not understood: {part[:80]!r}")
        cell, name, body = instance.groups()
        pins = {}
        for connection in re.split(r",\s*(?=\.)", body.strip()):
            pin = re.fullmatch(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r")?\s*\)", connection.strip())
            if not pin:
                raise NetlistError(f"connection of {name} not understood: {connection!r}")
            if pin.group(2) is not None:
                pins[pin.group(1)] = plain(pin.group(2))
        instances.append((cell, plain(name), pins))
    return module, ports, instances


# ----------------------------------------------------------------------------
# SPEF and the cell library
# ----------------------------------------------------------------------------

def read_spef(text):
    """{net: total capacitance in farads} from the *D_NET lines."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(FF|PF|NF|F)\s*$", text, flags=re.M)
    if not unit:
        raise NetlistError("SPEF has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\s*$|^\*D_NET)", text, flags=re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if not line.strip():
                continue
            entry = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not entry:
                raise NetlistError(f"SPEF name map line not understood: {line!r}")
            names[entry.group(1)] = plain(entry.group(2))
    capacitance = {}
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            words = line.split()
            if len(words) != 3:
                raise NetlistError(f"SPEF net line not understood: {line!r}")
            net = names.get(words[1], plain(words[1])) if words[1].startswith("*") else plain(words[1])
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"SPEF net {words[1]} is not in the name map")
            capacitance[net] = float(words[2]) * scale
    if not capacitance:
        raise NetlistError("SPEF has no *D_NET line")
    return capacitance


def read_library(text, cells):
    """{cell: (pin order, subcircuit text)} for the cells asked for."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends[^\n]*$", text, flags=re.M | re.S | re.I):
        name = match.group(1)
        if name in cells:
            found[name] = (match.group(2).split(), match.group(0))
    missing = sorted(set(cells) - set(found))
    if missing:
        raise NetlistError(f"cells not in the library: {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def node(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def node_names(ports, module_ports, instances, capacitance):
    """{net: SPICE node} of every net, a port bit under its name in ports."""
    bits = {re.sub(r"\[(\d+)\]$", r"\1", bit): bit for bit in module_ports}
    for port in ports[2:]:
        if port not in bits:
            raise NetlistError(f"port {port} is no port bit of the netlist")
    unnamed = sorted(set(bits) - set(ports[2:]))
    if unnamed:
        raise NetlistError(f"port bits not given a place: {', '.join(unnamed)}")
    if len(set(ports)) != len(ports):
        raise NetlistError("a port is named twice")

    nodes = {bits[port]: port for port in ports[2:]}
    used = set(ports)
    for _, _, pins in instances:
        for net in pins.values():
            if net not in nodes:
                spelled = node(net)
                if spelled in used:
                    raise NetlistError(f"net {net} clashes with another as {spelled}")
                nodes[net] = spelled
                used.add(spelled)
    for net in capacitance:
        if net not in nodes:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
    return nodes


def write_spice(name, ports, nodes, instances, capacitance, library, sources):
    power, ground = ports[0], ports[1]
    lines = [f"* {name}: written by tools/gates_to_spice.py from {sources}", "",
             f".subckt {name} {' '.join(ports)}", ""]
    lines.append("* cells")
    for cell, instance, pins in instances:
        order, _ = library[cell]
        connections = []
        for pin in order:
            if pin in POWER:
                connections.append(power)
            elif pin in GROUND:
                connections.append(ground)
            elif pin in pins:
                connections.append(nodes[pins[pin]])
            else:
                connections.append(f"nc_{node(instance)}_{pin}")
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(extra)}")
        lines.append(f"x{node(instance)} {' '.join(connections)} {cell}")
    lines.append("")
    lines.append("* wire capacitance from the SPEF")
    for net in sorted(capacitance):
        lines.append(f"cw_{nodes[net]} {nodes[net]} {ground} {capacitance[net]:.6g}")
    lines += ["", f".ends {name}", "", "* cells of the kit's library, as it gives them"]
    for cell in sorted(library):
        lines += ["", library[cell][1]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# State from a gate-level simulation
# ----------------------------------------------------------------------------

def read_vcd(text, instant):
    """{net: 0 or 1} of the top scope's nets at instant (in the VCD's time unit), a vector's bits
    as name[bit]. Raises NetlistError for an unknown or undriven (x, z) value there."""
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise NetlistError("VCD has no $enddefinitions")
    names = {}
    depth = 0
    for line in header.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            depth += 1
        elif words[:1] == ["$upscope"]:
            depth -= 1
        elif words[:1] == ["$var"]:
            if len(words) < 6:
                raise NetlistError(f"VCD variable line not understood: {line!r}")
            width, code, name = int(words[2]), words[3], plain(words[4])
            bits = None
            if width > 1:
                vector = re.fullmatch(r"\[(\d+):(\d+)\]", words[5])
                if not vector:
                    raise NetlistError(f"VCD vector without its range: {line!r}")
                high, low = int(vector.group(1)), int(vector.group(2))
                step = -1 if high >= low else 1
                bits = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
            names.setdefault(code, []).append((name, bits))
    values = {}
    time = 0
    words = iter(body.split())
    for word in words:
        if word.startswith("#"):
            time = int(word[1:])
            if time > instant:
                break
        elif word == "$comment":
            for word in words:
                if word == "$end":
                    break
        elif word.startswith("$"):
            continue
        elif word[0] in "bBrR":
            values[next(words)] = word[1:]
        elif word[0] in "01xzXZ" and len(word) > 1:
            values[word[1:]] = word[0]
        else:
            raise NetlistError(f"VCD value not understood: {word!r}")
    if time < instant:
        raise NetlistError(f"VCD ends at {time}, before {instant}")
    state = {}
    for code, entries in names.items():
        if code not in values:
            raise NetlistError(f"VCD gives no value for {entries[0][0]}")
        value = values[code]
        for name, bits in entries:
            if bits is None:
                if value not in "01":
                    raise NetlistError(f"{name} is {value} at {instant}")
                state[name] = int(value)
            else:
                value = value.rjust(len(bits), "0")
                for bit, level in zip(bits, value):
                    if level not in "01":
                        raise NetlistError(f"{bit} is {level} at {instant}")
                    state[bit] = int(level)
    return state


def state_table(instances, nodes, ports, levels, clock):
    """[(node, level, kind)] of every net of the netlist and the slave-latch nodes of every
    flip-flop, from the levels of the nets. The clock must be low."""
    if levels.get(clock) != 0:
        raise NetlistError(f"the clock {clock} is not low at that instant")
    rows = []
    seen = set()
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if net not in seen:
                if net not in levels:
                    raise NetlistError(f"the VCD has no level for net {net}")
                seen.add(net)
        if FLOP.search(cell):
            if cell not in FLOP_NODES:
                raise NetlistError(f"no slave-latch nodes known for {cell}")
            level = levels[pins["Q"]]
            rows.append((nodes[pins["Q"]], level, "q"))
            for inner, same in FLOP_NODES[cell].items():
                rows.append((f"x{node(instance)}.{inner}", level if same else 1 - level, "latch"))
    flop_outputs = {row[0] for row in rows if row[2] == "q"}
    for net in sorted(seen, key=lambda net: nodes[net]):
        if nodes[net] not in flop_outputs:
            rows.append((nodes[net], levels[net], "port" if nodes[net] in ports else "net"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--library", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--ports", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--vcd", help="gate-level simulation of the module's nets")
    parser.add_argument("--at", type=int, help="instant of the state, in the VCD's time unit")
    parser.add_argument("--clock", default="clk", help="clock net, which must be low then")
    parser.add_argument("--state", help="state table to write")
    args = parser.parse_args(argv)
    if any(value is not None for value in (args.vcd, args.at, args.state)) and None in (args.vcd, args.at, args.state):
        parser.error("--vcd, --at and --state go together")
    try:
        with open(args.verilog) as file:
            _, module_ports, instances = read_verilog(file.read())
        with open(args.spef) as file:
            capacitance = read_spef(file.read())
        with open(args.library) as file:
            library = read_library(file.read(), {cell for cell, _, _ in instances})
        ports = args.ports.split()
        if len(ports) < 3:
            raise NetlistError("--ports needs power, ground and the port bits")
        sources = f"{args.verilog.rsplit('/', 1)[-1]} and {args.spef.rsplit('/', 1)[-1]}"
        nodes = node_names(ports, module_ports, instances, capacitance)
        text = write_spice(args.name, ports, nodes, instances, capacitance, library, sources)
        if args.vcd:
            with open(args.vcd) as file:
                levels = read_vcd(file.read(), args.at)
            rows = state_table(instances, nodes, set(ports), levels, args.clock)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as file:
        file.write(text)
    if args.vcd:
        with open(args.state, "w") as file:
            file.write(f"# node level kind: state of {args.name} at {args.at} in {args.vcd.rsplit('/', 1)[-1]}\n")
            file.writelines(f"{name} {level} {kind}\n" for name, level, kind in rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
