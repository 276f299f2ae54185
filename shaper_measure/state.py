import math
import re
from pathlib import Path

from .errors import MeasureError

FLOP_PINS = ("CLK", "D", "Q")
HELD = "held_"


def read_vcd(text):
    """Last value of every variable in a VCD dump, by name, as bits with the most significant first."""
    head, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError("not a VCD dump: no $enddefinitions")

    # parameters are dumped too, and are no nets
    names, widths, parameters = {}, {}, set()
    for match in re.finditer(r"\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)[^$]*\$end", head):
        kind, width, code, name = match.groups()
        if kind == "parameter":
            parameters.add(code)
            continue
        if name in names.values():
            raise MeasureError(f"the VCD dump declares {name} twice")
        names[code], widths[code] = name, int(width)
    if not names:
        raise MeasureError("the VCD dump declares no variables")

    values = {}
    body = re.sub(r"\$comment.*?\$end", " ", body, flags=re.S)
    words = body.split()
    position = 0
    while position < len(words):
        word = words[position]
        position += 1
        if word.startswith(("#", "$")):
            continue
        if word[0] in "bB" and position < len(words):
            bits, code = word[1:].lower(), words[position]
            position += 1
        else:
            bits, code = word[0].lower(), word[1:]
        if code in parameters:
            continue
        if code not in widths or not bits or set(bits) - set("01xz") or len(bits) > widths[code]:
            raise MeasureError(f"the VCD dump holds an unreadable value change {word} {code}")
        fill = bits[0] if bits[0] in "xz" else "0"
        values[names[code]] = bits.rjust(widths[code], fill)

    missing = sorted(name for name in names.values() if name not in values)
    if missing:
        raise MeasureError(f"the VCD dump gives no value for {', '.join(missing)}")
    return values


def net_levels(signals):
    """Level of each net of the synthesised logic, named as synthesis names them: bit i of x is x_i."""
    levels = {}
    for name, bits in signals.items():
        nets = [name] if len(bits) == 1 else [f"{name}_{index}" for index in range(len(bits))]
        for net, bit in zip(nets, reversed(bits)):
            levels[net] = bit
    return levels


def hold_flops(netlist, subckt, kit_pins, levels):
    """The netlist with each flip-flop of one subcircuit loading its level from a source on its D pin.

    Returns the new text, {Q net: level} of the flip-flops, and the subcircuit's ports.
    """
    lines, held, ports = [], {}, []
    inside = found = False
    for raw in netlist.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
            ports = words[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            cell, nets = words[-1], words[1:-1]
            pins = kit_pins.get(cell)
            if pins is None:
                raise MeasureError(f"{words[0]} is a {cell}, which the cell netlist lacks")
            if len(pins) != len(nets):
                raise MeasureError(f"{words[0]} connects {len(nets)} nets to the {len(pins)} pins of {cell}")
            if all(pin in pins for pin in FLOP_PINS):
                output = nets[pins.index("Q")]
                level = levels.get(output)
                if level not in ("0", "1"):
                    raise MeasureError(f"the RTL gives {output}, the output of flip-flop {words[0]}, "
                                       f"as {level or 'nothing'}")
                source = HELD + words[0]
                nets[pins.index("D")] = source
                lines.append(" ".join([words[0], *nets, cell]))
                lines.append(f"v{source} {source} vss {'{vdd}' if level == '1' else '0'}")
                held[output] = int(level)
                continue
        lines.append(raw)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    if not held:
        raise MeasureError(f"{subckt} has no flip-flops")
    return "\n".join(lines) + "\n", held, ports


def node_voltages(path, row):
    """One row of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows of data")
    names = lines[0].split()
    rows = lines[1:]
    if not -len(rows) <= row < len(rows):
        raise MeasureError(f"{path}: no row {row} in {len(rows)}")
    try:
        values = [float(word) for word in rows[row].split()]
    except ValueError:
        raise MeasureError(f"{path}: row {row} is not a row of numbers") from None
    if len(values) != len(names):
        raise MeasureError(f"{path}: {len(values)} values under {len(names)} names")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: row {row} holds a value that is not finite")
    return dict(zip(names[1:], values[1:]))


def check_levels(voltages, held, prefix, vdd):
    """Every held flip-flop output on its level's side of vdd/2."""
    for net, level in held.items():
        name = prefix + net
        if name not in voltages:
            raise MeasureError(f"no voltage of {name}")
        if (voltages[name] > vdd / 2) != bool(level):
            raise MeasureError(f"{name} is {voltages[name]:.3g} V where it should hold {level}")
