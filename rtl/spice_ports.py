"""The routed controller as a SPICE subcircuit: the flow's final netlist (read by Yosys into JSON), its cells on
the kit's pin order, its ports on the cosimulation view's order, and on every net the wire capacitance of the
flow's own extraction (SPEF), lumped at the net, since the kit cells carry their own pin capacitance."""

import json
import re
import sys

USAGE = "usage: spice_ports.py NETLIST.json CELLS.spice PORTS.spice WIRES.spef > sar_ctrl.spice"
TOP = "sar_ctrl"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
C_UNITS_FF = {"PF": 1e3, "FF": 1.0}


def subckt_lines(path):
    """Yield (name, pins) for every .subckt of a SPICE file, continuation lines joined."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            yield words[1], [word for word in words[2:] if "=" not in word]


class SpefError(Exception):
    pass


def spef_wire_ff(path):
    """Net name -> total wire capacitance in fF of every *D_NET of a SPEF file, names unescaped. The file must
    say that its totals hold no pin capacitance (PIN_CAP NONE)."""
    with open(path) as handle:
        text = handle.read()
    if not re.search(r'^\*DESIGN_FLOW\b.*"PIN_CAP NONE"', text, re.M):
        raise SpefError(f"{path}: no DESIGN_FLOW \"PIN_CAP NONE\": its totals may hold pin capacitance")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in C_UNITS_FF:
        raise SpefError(f"{path}: no C_UNIT line in PF or FF")
    scale = float(unit.group(1)) * C_UNITS_FF[unit.group(2).upper()]
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*[A-Z])", text, re.M | re.S)
    if mapping:
        for line in mapping.group(1).splitlines():
            if line.strip():
                fields = line.split()
                if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
                    raise SpefError(f"{path}: cannot read the name map line {line.strip()!r}")
                names[fields[0]] = fields[1]
    wires = {}
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            fields = line.split()
            if len(fields) != 3:
                raise SpefError(f"{path}: cannot read {line.strip()!r}")
            name = names.get(fields[1], fields[1])
            if name.startswith("*"):
                raise SpefError(f"{path}: {fields[1]} is not in the name map")
            try:
                wires[name.replace("\\", "")] = float(fields[2]) * scale
            except ValueError:
                raise SpefError(f"{path}: cannot read {line.strip()!r}") from None
    if not wires:
        raise SpefError(f"{path}: no *D_NET")
    return wires


def bit_names(name, port):
    """SPICE names of a port's bits: B[10:1] gives B1 ... B10 in bit order."""
    bits = port["bits"]
    if len(bits) == 1 and port.get("offset", 0) == 0:
        return [name]
    offset = port.get("offset", 0)
    upto = port.get("upto", 0)
    indices = [offset + (len(bits) - 1 - i if upto else i) for i in range(len(bits))]
    return [f"{name}{index}" for index in indices]


def main(argv):
    if len(argv) != 5:
        sys.exit(USAGE)
    netlist_path, cells_path, ports_path, spef_path = argv[1:]
    try:
        wires = spef_wire_ff(spef_path)
    except (OSError, SpefError) as error:
        sys.exit(str(error))

    with open(netlist_path) as handle:
        module = json.load(handle)["modules"][TOP]
    # Pins follow the kit's .subckt lines, not the Verilog order that Yosys keeps, and the ports follow
    # the cosimulation view, so both views of sar_ctrl plug into one instance line.
    pins_of = dict(subckt_lines(cells_path))
    order = dict(subckt_lines(ports_path)).get(TOP)
    if order is None:
        sys.exit(f"{ports_path} has no .subckt {TOP}")

    # PORT NETS
    # Ports on one routed net (an output that the flow wires to another, unbuffered) are joined by a 0 V source,
    # since a SPICE subcircuit cannot join two of its ports without a device
    net_name = {}
    signal_ports = []
    joins = []
    for name, port in module["ports"].items():
        for bit, spice_name in zip(port["bits"], bit_names(name, port)):
            if not isinstance(bit, int):
                sys.exit(f"port bit {spice_name} is tied to {bit}: tie it through a cell")
            if bit in net_name:
                joins.append((net_name[bit], spice_name))
            else:
                net_name[bit] = spice_name
            signal_ports.append(spice_name)
    expected = [pin for pin in order if pin not in ("VDD", "VSS")]
    if sorted(expected) != sorted(signal_ports) or order[-2:] != ["VDD", "VSS"]:
        sys.exit(f"ports of {TOP} differ from {ports_path}: {sorted(set(expected) ^ set(signal_ports))}")

    # INTERNAL NETS
    # Verilog's name of every named bit as the SPEF writes it: a bus bit as NAME[INDEX], an escaped name as it is
    bit_of = {}
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        indices = [int(spice[len(name):]) for spice in bit_names(name, net)] if len(net["bits"]) > 1 else None
        for position, bit in enumerate(net["bits"]):
            if not isinstance(bit, int):
                continue
            bit_of[f"{name}[{indices[position]}]" if indices else name] = bit
            if bit not in net_name:
                net_name[bit] = f"{clean}_{position}" if len(net["bits"]) > 1 else clean
    used = set(net_name.values())

    def name_of(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} on a cell pin: map it to a tie cell")
        if bit not in net_name:
            net_name[bit] = f"n{bit}"
            if net_name[bit] in used:
                sys.exit(f"net name n{bit} clashes")
        return net_name[bit]

    # CELLS
    pins_on = {name: 1 for name in signal_ports}
    for first, second in joins:
        pins_on[first] += pins_on.pop(second)
    lines = [".subckt " + TOP]
    words = order[:]
    while words:
        lines[-1] += " " + " ".join(words[:16])
        words = words[16:]
        if words:
            lines.append("+")
    for index, (first, second) in enumerate(joins):
        lines.append(f"Vjoin{index} {first} {second} 0")
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins_of:
            sys.exit(f"{kind} is not a cell of {cells_path}")
        nodes = []
        for pin in pins_of[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"{name}: pin {pin} has {len(bits)} bits")
                nodes.append(name_of(bits[0]))
            else:
                nodes.append(f"open_{index}_{pin}")
        unknown = set(cell["connections"]) - set(pins_of[kind])
        if unknown:
            sys.exit(f"{name}: pins {sorted(unknown)} are not on {kind}")
        lines.append(f"X{index} " + " ".join(nodes) + f" {kind}")
        for pin, node in zip(pins_of[kind], nodes):
            if pin not in SUPPLY and not node.startswith("open_"):
                pins_on[node] = pins_on.get(node, 0) + 1

    # WIRE LOADS
    # Every net that joins two pins or more must have its wire in the SPEF, and every SPEF net must be one of
    # the netlist's
    wire_on = {}
    for name, farads in wires.items():
        if name not in bit_of:
            sys.exit(f"{spef_path}: net {name} is not in {netlist_path}")
        wire_on[name_of(bit_of[name])] = farads
    missing = sorted(node for node, pins in pins_on.items() if pins > 1 and node not in wire_on)
    if missing:
        sys.exit(f"{spef_path}: no wire for the nets {missing[:5]}")
    for index, (node, femtofarads) in enumerate(sorted(wire_on.items())):
        if femtofarads > 0:
            lines.append(f"Cwire{index} {node} VSS {femtofarads:.4g}f")
    lines.append(f".ends {TOP}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
