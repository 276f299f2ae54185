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
