#!/usr/bin/env python3
"""Sequencer netlist to kit-cell SPICE.

Reads either the Yosys JSON netlist or the routed structural Verilog that the
OpenROAD flow writes (with its SPEF, whose total capacitance of each net
becomes one capacitor to ground). In the routed netlist, cells that the clock
tree builder inserted (clkbuf_*, clkload*) run from their own supply node,
which a 0 V source inside the subcircuit ties to VDD, and the wiring
capacitance of the free clock returns through 0 V sources of its own, so that
a bench can read the clock tree's and the clock wiring's charge apart.
"""

import argparse
import json
import re
import sys

TOP = "gombit_ctrl"
PORTS = ["CLK", "RST_N", "CEN", "WEN", "WLW1", "WLW0", "PCH_B", "WLEN", "SAE", "WE", "VDD", "VSS"]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS", "VPWR": "VDD", "VGND": "VSS"}
CLOCK = "CLK"
TREE_PATTERNS = ("clkbuf_", "clkload")
# sources inside the subcircuit, read by the energy bench as i(v.xctrl.NAME)
TREE_SUPPLY = ("vclktree", "vdd_clktree")
ROOT_WIRE = ("vclkwire", "clkwire_root")
TREE_WIRE = ("vtreewire", "clkwire_tree")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order and device count of each kit cell."""
    pins, devices = {}, {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt" and len(words) > 2:
                current = words[1]
                pins[current] = words[2:]
                devices[current] = 0
            elif head == ".ends":
                current = None
            elif current and head[0] in "xmdrcq":
                devices[current] += 1
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins, devices


def port_node(name, index, width):
    return f"{name}{index}" if width > 1 else name


def node_name(name):
    node = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    # keep nodes such as _00_ from reading as a number, or as ground
    return f"n{node}" if node[:1].isdigit() else node


def check_ports(found):
    if found != set(PORTS) - {"VDD", "VSS"}:
        raise NetlistError(f"netlist ports {sorted(found)} differ from {PORTS[:-2]}")


# Yosys JSON

def cells_from_json(path):
    """(instance, kind, {pin: node}) from a Yosys JSON netlist, nodes named as in ctrl.mk's view."""
    with open(path) as handle:
        design = json.load(handle)
    module = design.get("modules", {}).get(TOP)
    if module is None:
        raise NetlistError(f"module {TOP} not in {path}")

    # Name the ports, then every other bit after its shortest public net
    names = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to a constant")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = port_node(name, index, width)
    public = [item for item in module["netnames"].items() if not item[1].get("hide_name", 0)]
    for name, net in sorted(public, key=lambda item: (len(item[0]), item[0])):
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(f"{name}_{index}" if width > 1 else name)
    check_ports({port_node(name, index, len(port["bits"]))
                 for name, port in module["ports"].items() for index in range(len(port["bits"]))})

    cells = []
    count = 0
    for instance, cell in sorted(module["cells"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        if cell.get("hide_name", 0):
            count += 1
            instance = f"cell{count}"
        connections = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"{instance}: pin {pin} is {len(bits)} bits wide")
            if not isinstance(bits[0], int):
                raise NetlistError(f"{instance}: pin {pin} is tied to constant {bits[0]}, no tie cell")
            connections[pin] = names.setdefault(bits[0], f"net{bits[0]}")
        outputs = {pin for pin, direction in cell.get("port_directions", {}).items() if direction == "output"}
        cells.append((instance, cell["type"], connections, outputs))
    return cells


# Structural Verilog from OpenROAD

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)\])?$")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def verilog_net(text, buses):
    """Node name of one net reference: a scalar, a bus bit or an escaped name."""
    text = text.strip()
    if re.match(r"^\d+'[bBhHdD]", text):
        raise NetlistError(f"constant {text} on a pin, no tie cell")
    match = BIT.match(text)
    if not match:
        raise NetlistError(f"net reference '{text}' is not a scalar or one bit")
    name, index = match.group(1), match.group(2)
    if name.startswith("\\"):
        name = name[1:]
    if index is None:
        if name in buses:
            raise NetlistError(f"bus {name} on a one-bit pin")
        return name
    return f"{name}{index}" if name in buses else f"{name}[{index}]"


def cells_from_verilog(path):
    """(instance, kind, {pin: net}) from a flat structural Verilog module; nets keep their names."""
    with open(path) as handle:
        text = strip_comments(handle.read())
    match = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"module {TOP} not in {path}")
    body = match.group(2)
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]

    buses = {}
    ports = set()
    cells = []
    for statement in statements:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            declared = re.match(r"^(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.*)$", statement, flags=re.S)
            high, low = declared.group(2), declared.group(3)
            for name in (item.strip().lstrip("\\") for item in declared.group(4).split(",")):
                if high is not None:
                    buses[name] = (int(high), int(low))
                if words[0] != "wire":
                    if high is None:
                        ports.add(name)
                    else:
                        step = 1 if int(high) >= int(low) else -1
                        ports.update(f"{name}{index}" for index in range(int(low), int(high) + step, step))
            continue
        if words[0] == "assign":
            raise NetlistError(f"assign statement in the routed netlist: {statement}")
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement, flags=re.S)
        if not instance:
            raise NetlistError(f"statement not understood: {statement[:60]}")
        kind, name, pins_text = instance.group(1), instance.group(2).lstrip("\\"), instance.group(3)
        connections = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", pins_text):
            if not net.strip():
                continue
            connections[pin] = verilog_net(net, buses)
        cells.append((name, kind, connections, None))
    check_ports(ports)
    return cells, buses


def spef_capacitance(path):
    """Total capacitance of each net in farads, from the *D_NET lines of a SPEF."""
    names = {}
    totals = {}
    unit = None
    section = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "*C_UNIT":
                scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}.get(words[2].upper())
                if len(words) < 3 or scale is None:
                    raise NetlistError(f"{path}: C_UNIT '{line.strip()}' not understood")
                unit = float(words[1]) * scale
            elif words[0] == "*NAME_MAP":
                section = "map"
            elif section == "map" and words[0].startswith("*") and words[0][1:].isdigit():
                names[words[0]] = words[1].replace("\\", "")
            elif words[0] == "*D_NET":
                section = None
                if len(words) != 3:
                    raise NetlistError(f"{path}: D_NET line '{line.strip()}' not understood")
                net = names.get(words[1], words[1])
                try:
                    totals[net] = float(words[2])
                except ValueError:
                    raise NetlistError(f"{path}: D_NET capacitance '{words[2]}' is not a number") from None
            elif words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END", "*I", "*P"):
                section = None
    if unit is None:
        raise NetlistError(f"{path}: no *C_UNIT line")
    if not totals:
        raise NetlistError(f"{path}: no *D_NET lines")
    return {net: value * unit for net, value in totals.items()}


def kept_cells(rtl_path):
    """Instance and kit cell of every cell the RTL instantiates with a keep attribute."""
    with open(rtl_path) as handle:
        text = strip_comments(handle.read())
    kept = dict((name, kind) for kind, name in
                re.findall(r"\(\*[^)]*\bkeep\b[^)]*\*\)\s*(sg13g2_\w+)\s+(\w+)\s*\(", text))
    if not kept:
        raise NetlistError(f"no kept kit cells found in {rtl_path}")
    return kept


def check_kept(kept, cells):
    found = {name: kind for name, kind, _, _ in cells}
    missing = [name for name in kept if name not in found]
    changed = [f"{name} ({kept[name]} became {found[name]})" for name in kept if name in found and found[name] != kept[name]]
    if missing or changed:
        raise NetlistError("kept kit cells lost: " + ", ".join(missing + changed))


def spice_lines(cells, cell_pins, devices, capacitance=None):
    """Instance lines in the kit's pin order, tree cells on their own supply, then wire capacitors."""
    nodes_of = {}
    lines = []
    tree_nets = set()
    skipped = 0
    for instance, kind, connections, outputs in cells:
        if kind not in cell_pins:
            raise NetlistError(f"{instance}: {kind} is not a kit cell")
        if devices[kind] == 0:
            skipped += 1
            continue
        in_tree = instance.startswith(TREE_PATTERNS)
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                supply = SUPPLIES[pin]
                nodes.append(TREE_SUPPLY[1] if in_tree and supply == "VDD" else supply)
                continue
            net = connections.get(pin)
            if net is None:
                if outputs is not None and pin not in outputs:
                    raise NetlistError(f"{instance}: pin {pin} of {kind} is not connected")
                if outputs is None and not pin_is_output(kind, pin):
                    raise NetlistError(f"{instance}: pin {pin} of {kind} is not connected")
                nodes.append(node_name(f"open_{instance}_{pin}"))
                continue
            node = node_name(net)
            nodes_of.setdefault(node, net)
            nodes.append(node)
            if in_tree and pin_is_output(kind, pin):
                tree_nets.add(net)
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"{instance}: pins {sorted(extra)} are not in the kit SPICE of {kind}")
        lines.append(f"X{node_name(instance)} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError("no cell with devices in the netlist")

    wires = []
    if capacitance is not None:
        for net in sorted(capacitance):
            node = node_name(net)
            if node not in nodes_of and node not in PORTS:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            if net == CLOCK:
                ground = ROOT_WIRE[1]
            elif net in tree_nets:
                ground = TREE_WIRE[1]
            else:
                ground = "VSS"
            wires.append(f"Cw_{node} {node} {ground} {capacitance[net]:.4e}")
    return lines, wires, skipped, len(tree_nets)


def pin_is_output(kind, pin):
    """Kit cells name their outputs X, Y, Q, Q_N, GCLK, L_HI or L_LO."""
    return pin in ("X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO")


def write(path, source, lines, wires, routed):
    with open(path, "w") as handle:
        handle.write(f"* {TOP} gate-level netlist in sg13g2_stdcell cells\n")
        handle.write(f"* Generated by scripts/ctrl_spice.py from {source}; do not edit\n")
        handle.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        if routed:
            handle.write("* clock tree cells' supply, and the free clock's wiring returns (0 V each)\n")
            handle.write(f"{TREE_SUPPLY[0]} VDD {TREE_SUPPLY[1]} 0\n")
            handle.write(f"{ROOT_WIRE[0]} {ROOT_WIRE[1]} VSS 0\n")
            handle.write(f"{TREE_WIRE[0]} {TREE_WIRE[1]} VSS 0\n")
        handle.write("\n".join(lines) + "\n")
        if wires:
            handle.write("* routed wire capacitance, each net's SPEF total lumped to ground\n")
            handle.write("\n".join(wires) + "\n")
        handle.write(".ends\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON netlist, or the flow's routed Verilog (.v)")
    parser.add_argument("cells", help="kit stdcell SPICE, for port order")
    parser.add_argument("output")
    parser.add_argument("--spef", help="the flow's SPEF, for wire capacitance (routed Verilog only)")
    parser.add_argument("--rtl", help="RTL whose kept kit cells the netlist must still hold")
    arguments = parser.parse_args(argv)

    try:
        cell_pins, devices = read_cell_pins(arguments.cells)
        routed = arguments.netlist.endswith(".v")
        buses = {}
        if routed:
            cells, buses = cells_from_verilog(arguments.netlist)
            source = "the OpenROAD flow's routed netlist" + (" and SPEF" if arguments.spef else "")
        else:
            if arguments.spef:
                raise NetlistError("--spef goes with a routed Verilog netlist")
            cells = cells_from_json(arguments.netlist)
            source = "the Yosys netlist"
        if arguments.rtl:
            check_kept(kept_cells(arguments.rtl), cells)
        capacitance = None
        if arguments.spef:
            capacitance = {verilog_net(net, buses): value for net, value in spef_capacitance(arguments.spef).items()}
        lines, wires, skipped, tree = spice_lines(cells, cell_pins, devices, capacitance)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    write(arguments.output, source, lines, wires, routed)
    print(f"ctrl_spice: {len(lines)} cells written to {arguments.output}"
          + (f", {skipped} without devices skipped, {len(wires)} wire capacitors, {tree} clock tree nets" if routed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
