import re

from .errors import MeasureError

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
VALUE = re.compile(r"^-?[0-9.]+(e[-+]?[0-9]+)?( \S+)?$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def read_sim_output(text, corner):
    """Figures and row verdicts that one `signoff sim` run at one corner printed.

    Returns ({bench: {figure: value}}, {row: (status, detail)}). A bench that
    printed an error instead of figures keeps the error text as its only figure.
    """
    figures, rows = {}, {}
    for line in text.splitlines():
        run = RUN_LINE.match(line)
        if run and run["corner"] == corner:
            figures[run["bench"]] = _figures(run["figures"], line)
            continue
        row = ROW_LINE.match(line)
        if row:
            rows[row["row"]] = (row["status"].strip(), row["detail"].strip())
    if not figures:
        raise MeasureError(f"no bench printed figures at {corner}")
    return figures, rows


def _figures(text, line):
    found = {}
    for item in text.split(", "):
        figure = FIGURE.match(item.strip())
        if figure is None:
            # a failed run prints its reason in place of figures
            return {"error": text.strip()}
        try:
            found[figure["name"]] = float(figure["value"])
        except ValueError:
            raise MeasureError(f"unreadable figure {item!r} in {line!r}") from None
    return found


def row_cell(rows, name, corner, only=None, sampled=False):
    """The text of one row at one corner for a record table: its value and verdict."""
    if only and corner not in only:
        return "tt only"
    if sampled:
        return "no samples in this run"
    if name not in rows:
        return "not run"
    status, detail = rows[name]
    value = detail.split(" at ")[0].split(" (")[0]
    if not VALUE.match(value):
        return status
    return f"{value}, {status}"
