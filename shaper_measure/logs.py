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


def printed_figure(text, name):
    """The one value that a simulation log prints as 'name = value'."""
    value = _printed_values(text, name)
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is printed as {value!r}") from None


def printed_count(text, name):
    """The one count that a simulation log prints as 'name = N', N a whole number."""
    value = _printed_values(text, name)
    if not value.isascii() or not value.isdigit():
        raise MeasureError(f"{name} is printed as {value!r}")
    return int(value)
