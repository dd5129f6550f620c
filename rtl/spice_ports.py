import json
import re
import sys

USAGE = "usage: spice_ports.py NETLIST.json CELLS.spice PORTS.spice > sar_ctrl.spice"
TOP = "sar_ctrl"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# Estimated wire load of a net, for each pin it drives: the routed sar_ctrl's extracted wire capacitance over its
# sink count, 1.86 fF on its signal nets and 1.92 fF on its clock trees (make ctrl-flow on this RTL, 6_final.spef)
WIRE_FF_PER_SINK = 1.9


def subckt_lines(path):
    """Yield (name, pins) for every .subckt of a SPICE file, continuation lines joined."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            yield words[1], [word for word in words[2:] if "=" not in word]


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
    if len(argv) != 4:
        sys.exit(USAGE)
    netlist_path, cells_path, ports_path = argv[1:]

    with open(netlist_path) as handle:
        module = json.load(handle)["modules"][TOP]
    # Pins follow the kit's .subckt lines, not the Verilog order that Yosys keeps, and the ports follow
    # the cosimulation view, so both views of sar_ctrl plug into one instance line.
    pins_of = dict(subckt_lines(cells_path))
    order = dict(subckt_lines(ports_path)).get(TOP)
    if order is None:
        sys.exit(f"{ports_path} has no .subckt {TOP}")

    # PORT NETS
    net_name = {}
    signal_ports = []
    for name, port in module["ports"].items():
        for bit, spice_name in zip(port["bits"], bit_names(name, port)):
            if not isinstance(bit, int):
                sys.exit(f"port bit {spice_name} is tied to {bit}: tie it through a cell")
            if bit in net_name:
                sys.exit(f"ports {net_name[bit]} and {spice_name} share one net: buffer one of them")
            net_name[bit] = spice_name
            signal_ports.append(spice_name)
    expected = [pin for pin in order if pin not in ("VDD", "VSS")]
    if sorted(expected) != sorted(signal_ports) or order[-2:] != ["VDD", "VSS"]:
        sys.exit(f"ports of {TOP} differ from {ports_path}: {sorted(set(expected) ^ set(signal_ports))}")

    # INTERNAL NETS
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in net_name:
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
    lines = [".subckt " + TOP]
    words = order[:]
    while words:
        lines[-1] += " " + " ".join(words[:16])
        words = words[16:]
        if words:
            lines.append("+")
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
    for index, (node, pins) in enumerate(sorted(pins_on.items())):
        if pins > 1:
            lines.append(f"Cwire{index} {node} VSS {WIRE_FF_PER_SINK * (pins - 1):.4g}f")
    lines.append(f".ends {TOP}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
