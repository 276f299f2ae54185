from .errors import MeasureError


def count_capacitors(text, subckt):
    """Capacitor elements (C lines) inside one subcircuit of a SPICE netlist.

    An extracted cell carries its wiring as C lines, and its schematic carries
    none, so the count shows which view a run simulated.
    """
    bodies, body = [], None
    for raw in text.splitlines():
        line = raw.strip().lower()
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            if body is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside another")
            body = [] if len(words) > 1 and words[1] == subckt.lower() else None
            if body is not None:
                bodies.append(body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words[0])
    if len(bodies) != 1:
        raise MeasureError(f"the netlist defines {subckt} {len(bodies)} times")
    return sum(1 for name in bodies[0] if name.startswith("c"))


PASSIVE_MODELS = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_")


def _subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} of the X lines of a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, body = {}, None
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt":
            if body is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside another")
            if words[1] in cells:
                raise MeasureError(f"subcircuit {words[1]} is defined twice")
            body = []
            cells[words[1]] = (words[2:], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            if len(words) < 3:
                raise MeasureError(f"instance line without nets: {line}")
            body.append((words[0], words[1:-1], words[-1]))
    if body is not None:
        raise MeasureError("a subcircuit is not closed")
    return cells


def active_devices_on(text, top, nets):
    """Transistors of a flattened subcircuit with a terminal on any of the given nets.

    Nets inside the hierarchy are named by instance path (xcore.xpz.rs_in). Kit
    transistors and every cell that the netlist does not define (a kit logic
    cell holds transistors too) count, resistors and capacitors do not. Returns
    the sorted (device path, net) pairs and the number of transistors and cells
    that were checked.
    """
    cells = _subcircuits(text)
    top = top.lower()
    if top not in cells:
        raise MeasureError(f"the netlist does not define {top}")
    wanted = {net.lower() for net in nets}
    found, checked = [], 0

    def walk(cell, path, mapping, depth):
        nonlocal checked
        if depth > 20:
            raise MeasureError(f"{cell} nests too deeply")
        _, body = cells[cell]
        for instance, instance_nets, model in body:
            flat = [mapping.get(net, path + net) for net in instance_nets]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(flat):
                    raise MeasureError(f"{path}{instance} gives {len(flat)} nets to {model} of {len(ports)} ports")
                walk(model, f"{path}{instance}.", dict(zip(ports, flat)), depth + 1)
            elif not model.startswith(PASSIVE_MODELS):
                checked += 1
                found.extend((path + instance, net) for net in flat if net in wanted)

    ports = cells[top][0]
    walk(top, "", {port: port for port in ports}, 0)
    return sorted(set(found)), checked
