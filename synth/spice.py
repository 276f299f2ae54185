"""Yosys JSON netlist of kit cells to a SPICE subcircuit of the kit's transistor-level cells."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(ValueError):
    """A netlist or a cell library that cannot give a valid subcircuit."""


def read_kit_pins(text):
    """Pin order of every subcircuit in a SPICE library, by cell name."""
    pins = {}
    lines = text.splitlines()
    for number, raw in enumerate(lines):
        words = raw.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 3:
            raise NetlistError(f"line {number + 1}: subcircuit without a name or pins: {raw.strip()}")

        # continuation lines
        for more in lines[number + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()

        name, ports = words[1], [word for word in words[2:] if "=" not in word]
        if len(set(port.upper() for port in ports)) != len(ports):
            raise NetlistError(f"line {number + 1}: {name} repeats a pin")
        if name in pins and pins[name] != ports:
            raise NetlistError(f"line {number + 1}: {name} is defined again with other pins")
        pins[name] = ports
    if not pins:
        raise NetlistError("the cell library defines no subcircuit")
    return pins


def _node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _top_module(design):
    try:
        modules = design["modules"]
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    except (TypeError, KeyError, AttributeError) as error:
        raise NetlistError(f"not a Yosys JSON netlist: {error!r}") from None
    if len(tops) != 1:
        raise NetlistError(f"the netlist has {len(tops)} top modules")
    return tops[0], modules[tops[0]]


def _net_names(module):
    """A SPICE node for every bit: ports first, then named wires, then the rest by number."""
    names = {}

    def add(bits, base, hidden):
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            names[bit] = f"net{bit}" if hidden else _node(base if len(bits) == 1 else f"{base}_{index}")

    for name, port in module["ports"].items():
        add(port["bits"], name, False)
    for name, net in module.get("netnames", {}).items():
        add(net["bits"], name, bool(net.get("hide_name")))

    # ngspice folds case, and the rails are taken
    seen = {"vdd": "vdd", "vss": "vss"}
    for node in names.values():
        if node.lower() in seen and seen[node.lower()] != node:
            raise NetlistError(f"two nets become the node {node}")
        if node.lower() in ("vdd", "vss"):
            raise NetlistError(f"a net of the design is named {node}, like a supply")
        seen[node.lower()] = node
    return names


def _node_of(bit, names, where):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"{where} is tied to '{bit}'")
        return CONSTANTS[bit]
    if bit not in names:
        raise NetlistError(f"{where} is on bit {bit}, which no net names")
    return names[bit]


def write_subcircuit(design, kit_pins, name):
    """SPICE text of the top module as subcircuit NAME with ports vdd, vss and then its own, in order."""
    top, module = _top_module(design)
    try:
        names = _net_names(module)
        ports = []
        for port_name, port in module["ports"].items():
            ports += [_node_of(bit, names, f"port {port_name}") for bit in port["bits"]]
        cells = list(module["cells"].items())
    except (TypeError, KeyError, AttributeError) as error:
        raise NetlistError(f"garbled module {top}: {error!r}") from None
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    lines = [
        f"* {name}: module {top} as kit cells, written by synth/spice.py from the Yosys netlist; do not edit",
        f"* ports: vdd vss {' '.join(ports)}",
        f".subckt {name} vdd vss {' '.join(ports)}",
    ]
    for index, (cell_name, cell) in enumerate(cells, start=1):
        kind = cell.get("type")
        connections = cell.get("connections")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit's SPICE lacks")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")
        pins = kit_pins[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the kit's cell lacks")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"cell {cell_name} ({kind}) wires its supply pin {pin}")
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves its pin {pin} open")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is not one bit: {bits!r}")
            nodes.append(_node_of(bits[0], names, f"cell {cell_name} pin {pin}"))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("library", help="the kit's SPICE of the same cells")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            kit_pins = read_kit_pins(handle.read())
        text = write_subcircuit(design, kit_pins, args.name)
    except (OSError, json.JSONDecodeError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
