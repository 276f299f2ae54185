from .errors import MeasureError


def _printed_values(text, name):
    """Every value that a log prints as 'name = value', as text."""
    values = []
    for line in text.splitlines():
        key, separator, value = line.partition("=")
        if separator and key.strip() == name:
            values.append(value.strip())
    if len(values) != 1:
        raise MeasureError(f"the log prints {len(values)} values of {name}")
    return values[0]


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def printed_figure(text, name):
    """The one value that a simulation log prints as 'name = value', or as an ngspice measure's
    'name = value at= time' or 'name = value from= start to= end'."""
    value = _printed_values(text, name)
    words = value.split()
    labels, numbers = words[1::2], words[::2]
    if len(words) % 2 == 0 or labels not in ([], ["at="], ["from=", "to="]) or None in map(_number, numbers):
        raise MeasureError(f"{name} is printed as {value!r}")
    return float(words[0])


def printed_count(text, name):
    """The one count that a simulation log prints as 'name = N', N a whole number."""
    value = _printed_values(text, name)
    if not value.isascii() or not value.isdigit():
        raise MeasureError(f"{name} is printed as {value!r}")
    return int(value)
