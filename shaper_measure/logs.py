from .errors import MeasureError


def printed_figure(text, name):
    """The one value that a simulation log prints as 'name = value'."""
    values = []
    for line in text.splitlines():
        key, separator, value = line.partition("=")
        if not separator or key.strip() != name:
            continue
        try:
            values.append(float(value))
        except ValueError:
            raise MeasureError(f"{name} is printed as {value.strip()!r}") from None
    if len(values) != 1:
        raise MeasureError(f"the log prints {len(values)} values of {name}")
    return values[0]
