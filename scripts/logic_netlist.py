#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(Exception):
    pass


# KIT PORT ORDER
def read_kit(path):
    """Port order and device count of every subcircuit in the kit's SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text.replace("\r", ""))
    ports, devices = {}, {}
    cell = None
    for line in text.split("\n"):
        subckt = re.match(r"\s*\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if subckt:
            cell = subckt[1]
            ports[cell] = subckt[2].split()
            devices[cell] = 0
        elif re.match(r"\s*\.ends", line, re.IGNORECASE):
            cell = None
        elif cell and re.match(r"\s*[xm]", line, re.IGNORECASE):
            devices[cell] += 1
    return ports, devices


# YOSYS JSON
def read_design(path):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not JSON: {error}") from None
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: no modules")
    tops = [name for name, module in modules.items()
            if int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(tops) != 1:
        raise NetlistError(f"{path}: {len(tops)} top modules, one expected")
    top = modules[tops[0]]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(top.get(key), dict):
            raise NetlistError(f"{path}: module {tops[0]} has no {key}")
    return tops[0], top


def read_rtl_ports(path):
    """The RTL's ports in declared order, from Yosys's JSON of the elaborated RTL."""
    _, module = read_design(path)
    return module["ports"]


def match_ports(rtl_ports, netlist_ports):
    """The netlist's ports in the RTL's order, each checked by name, direction and width."""
    missing = [name for name in rtl_ports if name not in netlist_ports]
    extra = [name for name in netlist_ports if name not in rtl_ports]
    if missing or extra:
        raise NetlistError(f"ports differ from the RTL's: missing {missing}, extra {extra}")
    ordered = {}
    for name, rtl in rtl_ports.items():
        port = netlist_ports[name]
        if port.get("direction") != rtl.get("direction"):
            raise NetlistError(f"port {name} is an {port.get('direction')} in the netlist "
                               f"and an {rtl.get('direction')} in the RTL")
        shape = [(entry.get("offset", 0), len(entry["bits"]), bool(entry.get("upto")))
                 for entry in (port, rtl)]
        if shape[0] != shape[1]:
            raise NetlistError(f"port {name} has other bits in the netlist than in the RTL")
        ordered[name] = port
    return ordered


# SPEF
def read_spef(path):
    """Total capacitance in farads of every net of a SPEF file, by its Verilog name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    units = re.findall(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(units) != 1 or units[0][1].upper() not in CAP_UNITS:
        raise NetlistError(f"{path}: no readable *C_UNIT")
    scale = parse_number(units[0][0], path) * CAP_UNITS[units[0][1].upper()]
    names = {}
    name_map = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)",
                         text, re.MULTILINE | re.DOTALL)
    if name_map:
        for line in name_map[1].splitlines():
            if not line.strip():
                continue
            entry = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not entry:
                raise NetlistError(f"{path}: unparsed name map line {line!r}")
            names[entry[1]] = entry[2]
    totals = {}
    for line in text.splitlines():
        if not line.startswith("*D_NET"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise NetlistError(f"{path}: unparsed net line {line!r}")
        name = re.sub(r"\\(.)", r"\1", names.get(fields[1], fields[1]))
        if name in totals:
            raise NetlistError(f"{path}: net {name} given twice")
        totals[name] = parse_number(fields[2], path) * scale
    if not totals:
        raise NetlistError(f"{path}: no nets")
    return totals


def parse_number(text, path):
    try:
        value = float(text)
    except ValueError:
        value = -1.0
    if not value >= 0 or value == float("inf"):
        raise NetlistError(f"{path}: unreadable value {text!r}")
    return value


def bit_names(name, entry):
    """Verilog names of a wire's bits, in the order of its JSON bit list."""
    bits = entry["bits"]
    offset = entry.get("offset", 0)
    if len(bits) == 1 and offset == 0:
        return [name]
    return [f"{name}[{offset + index}]" for index in range(len(bits))]


def declared_order(entry):
    """Bit positions in the order that Verilog declares them, most significant first unless upto."""
    positions = list(range(len(entry["bits"])))
    return positions if entry.get("upto") else positions[::-1]


def auto_names(module):
    """Names that write_verilog gives private objects: wires, then cells, numbered in turn."""
    private = [name for name in module["netnames"] if name.startswith("$")]
    private += [name for name in module["cells"] if name.startswith("$")]
    digits = max(1, len(str(max(len(private) - 1, 0))))
    return {name: f"_{index:0{digits}d}_" for index, name in enumerate(private)}


# NODE NAMES
# ngspice folds the case of node names, so names are kept apart in lower case.
def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name)


class Nodes:
    def __init__(self):
        self.taken = {"vdd", "vss", "0"}
        self.of_bit = {}

    def claim(self, name):
        if name.lower() in self.taken:
            raise NetlistError(f"port {name} clashes with a supply or another port")
        self.taken.add(name.lower())

    def fresh(self, base):
        name, count = base, 0
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name


def build(design_path, kit_path, rtl_path, spef_path):
    kit, devices = read_kit(kit_path)
    module_name, module = read_design(design_path)
    ports = match_ports(read_rtl_ports(rtl_path), module["ports"])
    capacitance = read_spef(spef_path)
    renamed = auto_names(module)

    def public(name):
        return renamed.get(name, name)

    # PORT BITS
    port_bits = []
    for name, port in ports.items():
        if port.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {name} has no direction")
        names = bit_names(name, port)
        for position in declared_order(port):
            port_bits.append((names[position], port["bits"][position]))

    # Each bit takes the name of its first port, or else of the wire that write_verilog
    # would declare for it: a public name before a private one, then the first in order.
    wire_names = {}
    for hidden in (False, True):
        for name, entry in module["netnames"].items():
            if bool(entry.get("hide_name")) != hidden:
                continue
            for bit_name, bit in zip(bit_names(public(name), entry), entry["bits"]):
                if isinstance(bit, int):
                    wire_names.setdefault(bit, bit_name)

    nodes = Nodes()
    shorts, ties = [], []
    for name, bit in port_bits:
        node = spice_name(name)
        nodes.claim(node)
        if bit in CONSTANTS:
            ties.append((node, bit))
        elif not isinstance(bit, int):
            raise NetlistError(f"port {name} is undefined")
        elif bit in nodes.of_bit:
            shorts.append((nodes.of_bit[bit], node))
        else:
            nodes.of_bit[bit] = node

    def node_of(bit, where):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is undefined ({bit!r})")
        if bit not in nodes.of_bit:
            if bit not in wire_names:
                raise NetlistError(f"{where} is on a net without a name")
            nodes.of_bit[bit] = nodes.fresh(spice_name(wire_names[bit]))
        return nodes.of_bit[bit]

    # CELLS
    # Taps, fill and decap cells have supply pins alone and the supplies are
    # ideal, so they are left out. Antenna diodes stay, as they load their net.
    lines, used, unconnected = [], set(), set()
    transistors = cells = 0
    for raw_name, cell in module["cells"].items():
        name = public(raw_name)
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {kind} of {name} is not in the kit file {kit_path}")
        if cell.get("parameters"):
            raise NetlistError(f"{kind} {name} carries parameters, which a kit cell does not take")
        ports = kit[kind]
        if all(port in SUPPLIES for port in ports):
            continue
        if "VGND" not in ports or "VPWR" not in ports or ports.index("VPWR") < ports.index("VGND"):
            raise NetlistError(f"cannot place the supplies of {kind}")
        ground = ports.index("VGND")
        connections = cell.get("connections", {})
        for pin, bits in connections.items():
            if pin not in ports or pin in SUPPLIES:
                raise NetlistError(f"pin {pin} of {name} is not a port of {kind}")
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name} takes {len(bits)} bits")
        cell_nodes = []
        for index, port in enumerate(ports):
            if port in SUPPLIES:
                cell_nodes.append(SUPPLIES[port])
                continue
            is_input = index < ground
            bits = connections.get(port, [])
            if not bits:
                if is_input:
                    raise NetlistError(f"input {port} of {name} ({kind}) is not connected")
                node = nodes.fresh(spice_name(f"{name}.{port}"))
                unconnected.add(node)
                cell_nodes.append(node)
                continue
            cell_nodes.append(node_of(bits[0], f"pin {port} of {name}"))
        lines.append(f"X{spice_name(name)} {' '.join(cell_nodes)} {kind}")
        used.update(cell_nodes)
        transistors += devices[kind]
        cells += 1

    # Ports tied to a constant get a tie cell, and ports that share a net a
    # zero-volt source, since a subcircuit cannot join two of its own ports.
    if ties and kit.get(TIE_CELL) != ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]:
        raise NetlistError(f"the kit's {TIE_CELL} has other ports than VGND VNB VPB VPWR HI LO")
    for count, (port, level) in enumerate(ties, 1):
        spare = nodes.fresh(f"tie{count}_spare")
        high, low = (port, spare) if level == "1" else (spare, port)
        lines.append(f"Xtie{count} VSS VSS VDD VDD {high} {low} {TIE_CELL}")
        used.add(spare)
        unconnected.add(spare)
        transistors += devices[TIE_CELL]
        cells += 1
    for count, (one, other) in enumerate(shorts, 1):
        lines.append(f"Vshort{count} {one} {other} 0")

    # NET CAPACITANCE
    # Every extracted net must be a node of the netlist, and every node but an
    # open cell output or a port joined to an extracted one must have been extracted.
    port_nodes = [spice_name(name) for name, _ in port_bits]
    used.update(port_nodes)
    node_of_name = {name: spice_name(name) for name, _ in port_bits}
    for name, entry in module["netnames"].items():
        for bit_name, bit in zip(bit_names(public(name), entry), entry["bits"]):
            if bit in nodes.of_bit:
                node_of_name.setdefault(bit_name, nodes.of_bit[bit])
    loads = {}
    for net, farads in capacitance.items():
        if net not in node_of_name:
            raise NetlistError(f"extracted net {net} is not in the netlist")
        node = node_of_name[net]
        loads[node] = loads.get(node, 0.0) + farads
    joined = {node for pair in shorts if set(pair) & set(loads) for node in pair}
    missing = sorted(used - set(loads) - unconnected - joined - {"VDD", "VSS"}, key=dictionary_key)
    if missing:
        raise NetlistError(f"no extracted capacitance for {len(missing)} nets, such as {missing[0]}")

    # OUTPUT
    output = [wrapped([".subckt", module_name, *port_nodes, "VDD", "VSS"]), *lines, "", "* NET CAPACITANCE",
              "* The flow's extracted total for each net, coupling taken to ground; pin capacitance is in the cells"]
    ordered = sorted(loads, key=dictionary_key)
    for count, node in enumerate(ordered, 1):
        output.append(f"Cnet{count} {node} VSS {loads[node] * 1e15:.4g}f")
    output.append(f".ends {module_name}")
    total = sum(loads.values()) * 1e15
    summary = (f"{module_name}: {cells} cells, {transistors} transistors, "
               f"{len(ordered)} nets with {total:.1f} fF extracted")
    return "\n".join(output) + "\n", summary


def wrapped(words):
    result, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            result.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    result.append(line)
    return "\n".join(result)


def dictionary_key(name):
    """Tcl's lsort -dictionary: case folded first, digit runs as numbers."""
    parts = re.split(r"(\d+)", name)
    folded = tuple((0, int(part), "") if part.isdigit() else (1, 0, part.lower()) for part in parts if part)
    return folded, name.swapcase()


def main(argv):
    if len(argv) != 5:
        raise NetlistError("usage: scripts/logic_netlist.py NETLIST.json RTL.json NETLIST.spef OUT.spice")
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set")
    text, summary = build(argv[1], Path(os.environ["PDK_ROOT"]) / KIT_CELLS, argv[2], argv[3])
    target = Path(argv[4])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(summary)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        sys.exit(1)
