import csv
import fnmatch
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasureError
from .logs import printed_figure

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SAMPLE = re.compile(r"^(?P<corner>\S+?)[ _]sample[ _](?P<number>\d+)$")
SIGMA_BAND = re.compile(r"^(?P<corner>\S+), 3sigma of (?P<count>\d+) samples(?: #\d+)?$")
BLOCK = re.compile(r"^\{\{(?P<kind>rows|logged)(?P<arguments>[^\n]*)\n(?P<body>.*?)^\}\}$", re.MULTILINE | re.DOTALL)
SINGLE = re.compile(r"^\{\{(?P<kind>runs|views|open)\}\}$", re.MULTILINE)
LEFTOVER = re.compile(r"\{\{|\}\}")

EXTRACTED = "extracted core, schematic bias and buffer"
SCHEMATIC = "schematic"
# benches whose view is fixed by what they hold, whatever the core's netlist
FIXED_VIEWS = {
    "logic": "RTL in Icarus",
    "flow": "routed layout",
    "switch": "schematic, trim switch alone",
    "stress": "drawn fingers' distances, schematic operating point",
}


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    record: str


@dataclass(frozen=True)
class Spec:
    config: str
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return f"{self.config}:{self.name}"


@dataclass
class Config:
    path: str
    name: str
    kind: str
    corners: list
    specs: list
    benches: dict
    layouts: dict

    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        raise MeasureError(f"{self.path} has no typical corner")


@dataclass
class Record:
    """What one configuration's runs left: values, signoff's verdicts and run folders."""

    config: Config
    folders: list
    values: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)


# configuration

def _load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def _merged(path, root, seen=()):
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    data = _load_toml(root / path)
    includes = data.pop("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = _merged(included, root, seen + (path,))
        for key, entry in inner.items():
            if isinstance(entry, list) and isinstance(data.get(key), list):
                data[key] = entry + data[key]
            elif isinstance(entry, dict) and isinstance(data.get(key), dict):
                data[key] = {**entry, **data[key]}
            else:
                data.setdefault(key, entry)
    return data


def _spec(config, entry):
    try:
        return Spec(config=config, name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
                    unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                    stretch=bool(entry.get("stretch", False)), corners=tuple(entry.get("corners", ())),
                    samples=int(entry.get("samples", 0)))
    except KeyError as error:
        raise MeasureError(f"{config}: a [[spec]] lacks {error}") from None


def read_config(path, root="."):
    """A signoff configuration with its included limits, as far as a datasheet needs it."""
    root = Path(root)
    data = _merged(str(path), root)
    name = data.get("name", Path(path).stem)
    library = data.get("library", {})
    cells = library.get("cells", [])
    layouts = {}
    if library.get("layout"):
        layouts.update({cell: library["layout"].replace("{cell}", cell) for cell in cells})
    for cell in data.get("cell", []):
        if cell.get("layout"):
            layouts[cell["name"]] = cell["layout"]
    specs = [_spec(name, entry) for entry in data.get("spec", [])]
    names = [spec.name for spec in specs]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a row name repeats")
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return Config(path=str(path), name=name, kind=data.get("kind", ""), corners=data.get("corner", []), specs=specs,
                  benches=benches, layouts=layouts)


# records

def read_values(path, record=""):
    """spec/values.csv of a signoff run: {(row, where): Value}. A missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if [column.strip() for column in lines[0]] != VALUE_COLUMNS:
        raise MeasureError(f"{path}: columns {lines[0]} where {VALUE_COLUMNS} were expected")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise MeasureError(f"{path}, line {number}: {len(line)} fields where {len(VALUE_COLUMNS)} were expected")
        row, where, text, unit, netlist = (item.strip() for item in line)
        if not row or not where:
            raise MeasureError(f"{path}, line {number}: no row or place")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: value {text!r} is not finite")
        if SIGMA_BAND.match(where):
            where = f"{where} #{number}"
        if (row, where) in values:
            raise MeasureError(f"{path}, line {number}: {row} at {where} is given twice")
        values[row, where] = Value(row, where, value, unit, netlist, record)
    if not values:
        raise MeasureError(f"{path}: no values")
    return _band_ends(values, path)


def _band_ends(values, path):
    """A 3sigma row gives the mean less and plus three standard deviations under one place, as two lines.
    They are told apart by value, and a place of such a row that does not hold exactly two fails."""
    found = {}
    for (row, where), value in values.items():
        band = SIGMA_BAND.match(where)
        if band:
            found.setdefault((row, band["corner"], band["count"]), []).append(value)
    for (row, corner, count), pair in found.items():
        if len(pair) != 2:
            raise MeasureError(f"{path}: {row} gives {len(pair)} values for its 3 sigma band at {corner}")
        low, high = sorted(pair, key=lambda value: value.value)
        for value, side in ((low, "less"), (high, "plus")):
            del values[value.row, value.where]
            where = f"{corner}, mean {side} 3 sigma of {count} samples"
            values[row, where] = Value(row, where, value.value, value.unit, value.netlist, value.record)
    return values


def _table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        raise MeasureError(f"not a table line: {line[:60]!r}")
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_statuses(path, specs):
    """signoff's verdict on each row of spec/table.md, {row name: status}.

    The table names a row by its about text, which several rows may share, so
    its lines are matched to the configuration's rows in order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _table_cells(lines[0]) != TABLE_COLUMNS:
        raise MeasureError(f"{path}: no table with the columns {TABLE_COLUMNS}")
    statuses, position = {}, 0
    for line in lines[2:]:
        cells = _table_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}: {len(cells)} cells in {line[:60]!r}")
        about, status = cells[0], cells[-1]
        while position < len(specs) and specs[position].about != about:
            position += 1
        if position == len(specs):
            raise MeasureError(f"{path}: row {about[:60]!r} is not in the configuration, or out of order")
        if not status:
            raise MeasureError(f"{path}: row {about[:60]!r} has no status")
        statuses[specs[position].name] = status
        position += 1
    return statuses


def plain_status(status):
    """signoff's status without its view ('met on the schematic' reads 'met'), which the datasheet
    takes from the configuration instead."""
    return re.sub(r" on the [^(]*?(?=\s*\(|$)", "", status).strip()


def read_record(config, folders):
    """Values and verdicts of one configuration from one or more run folders (build/signoff/NAME,
    or several build/signoff/NAME.sim.BENCH)."""
    record = Record(config=config, folders=[Path(folder) for folder in folders])
    known = {spec.name for spec in config.specs}
    confirmed = set()
    for folder in record.folders:
        values = read_values(folder / "spec" / "values.csv", record=folder.name)
        for key, value in values.items():
            if value.row not in known:
                raise MeasureError(f"{folder}: row {value.row} is not in {config.path}")
            if key in record.values:
                raise MeasureError(f"{value.row} at {value.where} is in two records")
            record.values[key] = value
        # a sim's table may list rows that it did not run; the verdict that counts is the one beside the values
        measured = {row for row, _ in values}
        for name, status in read_statuses(folder / "spec" / "table.md", config.specs).items():
            if name in measured:
                if name in confirmed:
                    raise MeasureError(f"row {name} has verdicts in two records")
                confirmed.add(name)
                record.statuses[name] = status
            elif name not in confirmed:
                record.statuses.setdefault(name, status)
    for row, _ in record.values:
        if row not in record.statuses:
            raise MeasureError(f"row {row} has values but no verdict in {config.path}'s records")
    return record


def read_pending(path):
    """signoff/pending as [(key, reason)]."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_covers(key, spec):
    """Whether a key of the pending list (NAME:spec or NAME:spec:ROW, * allowed) covers a row."""
    parts = key.split(":")
    if len(parts) not in (2, 3) or parts[1] != "spec" or not fnmatch.fnmatchcase(spec.config, parts[0]):
        return False
    return len(parts) == 2 or fnmatch.fnmatchcase(spec.name, parts[2])


def pending_reason(pending, spec):
    for key, reason in pending:
        if pending_covers(key, spec):
            return reason
    return None


# views

def _log_text(run):
    return "\n".join(path.read_text(errors="replace") for path in sorted(run.glob("*.log")))


def core_caps(record, bench):
    proofs = [spec.name for spec in record.config.specs if spec.figure == f"{bench}.core_caps"]
    if proofs:
        return [value.value for (row, _), value in sorted(record.values.items()) if row in proofs]
    # a bench with no row of its own for the count still prints it in each run's log
    caps = []
    for folder in record.folders:
        for run in sorted((folder / "spec" / bench).glob("*")):
            if run.is_dir():
                caps.append(printed_figure(_log_text(run), "core_caps"))
    return caps


def bench_view(record, bench):
    """The netlist that a bench ran, from its configuration and the core_caps that it printed."""
    config = record.config
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    drawn = "shaper_core" in config.layouts
    if config.kind == "analog":
        rows = {spec.name for spec in config.specs if spec.bench == bench}
        netlists = {value.netlist for (row, _), value in record.values.items() if row in rows}
        if not netlists:
            return None
        if netlists == {"schematic"}:
            return SCHEMATIC
        if "schematic" in netlists:
            raise MeasureError(f"bench {bench} of {config.name} ran both the schematic and the layout")
        return EXTRACTED
    caps = core_caps(record, bench)
    if not caps:
        return None
    if all(count > 0 for count in caps):
        if not drawn:
            raise MeasureError(f"bench {bench} ran an extracted core, but {config.path} gives it no layout")
        view = EXTRACTED
    elif all(count == 0 for count in caps):
        view = SCHEMATIC
    else:
        raise MeasureError(f"bench {bench} of {config.name} ran the schematic core at one place and the extracted "
                           f"at another")
    if bench == "model":
        return f"model against the {'extracted' if view == EXTRACTED else 'schematic'} channel"
    return view


# figures

@dataclass(frozen=True)
class Summary:
    minimum: Value | None
    typical: Value | None
    maximum: Value | None
    count: int


def summarise(values, typical_corner):
    """Least, typical and greatest of a row's values over corners and samples."""
    values = list(values)
    if not values:
        return Summary(None, None, None, 0)
    typical = [value for value in values if value.where == typical_corner]
    return Summary(minimum=min(values, key=lambda value: value.value), typical=typical[0] if typical else None,
                   maximum=max(values, key=lambda value: value.value), count=len(values))


def place(where):
    sample = SAMPLE.match(where)
    if sample:
        return f"sample {sample['number']}"
    return where


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(spec):
    if spec.minimum is not None and spec.maximum is not None:
        text = f"{number(spec.minimum)} to {number(spec.maximum)}"
    elif spec.minimum is not None:
        text = f"at least {number(spec.minimum)}"
    elif spec.maximum is not None:
        text = f"at most {number(spec.maximum)}"
    else:
        return "printed"
    return f"{text} {spec.unit}".strip()


def row_status(record, spec, pending):
    """The row's verdict for the datasheet; a row with no values reads missing."""
    has_values = any(row == spec.name for row, _ in record.values)
    reason = pending_reason(pending, spec)
    if not has_values:
        status = "missing from the records"
    else:
        status = plain_status(record.statuses[spec.name])
    if spec.stretch and "stretch" not in status:
        status += " (stretch)"
    if reason is not None and "pending" not in status:
        status += ", pending"
    return status


def log_figure(record, bench, corner, name, suffix=""):
    """A figure that a bench printed in its run folder's logs at one corner, or None with no such folder.

    suffix names a run beside the corner's own, such as temp_70 for a row's at = {temp = 70}.
    """
    for folder in record.folders:
        run = folder / "spec" / bench / (f"{corner}_{suffix}" if suffix else corner)
        if run.is_dir():
            return printed_figure(_log_text(run), name)
    return None


# the datasheet

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def run_command(record, folder):
    config = record.config
    if folder.name == config.name:
        return f"`signoff run {config.path}`"
    prefix = f"{config.name}.sim."
    if folder.name.startswith(prefix):
        return f"`signoff sim {config.path} {folder.name[len(prefix):]}`"
    return f"signoff, {config.path}"


def run_verdict(folder):
    report = folder / "report.json"
    if not report.is_file():
        return "none recorded"
    try:
        data = json.loads(report.read_text())
        return f"SIGNOFF {data['verdict']}, signoff {data['version']}"
    except (json.JSONDecodeError, KeyError, TypeError):
        raise MeasureError(f"{report}: no verdict") from None


class Datasheet:
    def __init__(self, records, pending):
        self.records = records
        self.pending = pending
        self.placed = set()

    def spec(self, reference):
        config, _, name = reference.rpartition(":")
        found = [(record, spec) for record in self.records for spec in record.config.specs
                 if spec.name == name and config in ("", record.config.name)]
        if len(found) != 1:
            raise MeasureError(f"row {reference} names {len(found)} rows of the configurations")
        return found[0]

    def record(self, name):
        for record in self.records:
            if record.config.name == name:
                return record
        raise MeasureError(f"no record of a configuration named {name}")

    def view(self, record, bench):
        return bench_view(record, bench) or "not shown by the records"

    # tables

    def rows(self, arguments, body):
        if arguments.strip():
            raise MeasureError(f"rows takes no arguments: {arguments!r}")
        lines = []
        for line in body.splitlines():
            if not line.strip():
                continue
            references, _, label = line.partition("|")
            if not label.strip():
                raise MeasureError(f"row line {line!r} has no label")
            lines.append(self.row_line(references.split(), label.strip()))
        return table(["parameter", "min", "typ", "max", "unit", "limit", "view", "run", "status"], lines)

    def row_line(self, references, label):
        found = [self.spec(reference) for reference in references]
        if not found:
            raise MeasureError(f"line {label!r} names no row")
        figures = {spec.figure for _, spec in found}
        if len(figures) != 1:
            raise MeasureError(f"line {label!r} joins rows of different figures {sorted(figures)}")
        values, units, limits, views, runs, statuses = [], [], [], [], [], []
        for record, spec in found:
            if spec.key in self.placed:
                raise MeasureError(f"row {spec.key} is placed twice")
            self.placed.add(spec.key)
            own = [value for (row, _), value in sorted(record.values.items()) if row == spec.name]
            values += own
            units += [value.unit for value in own] + ([spec.unit] if spec.unit else [])
            limits.append((limit_text(spec), f" at {', '.join(spec.corners)}" if spec.corners else ""))
            views.append(self.view(record, spec.bench))
            runs += [value.record for value in own]
            statuses.append(row_status(record, spec, self.pending))
        typical_corner = found[0][0].config.typical()
        # rows of one figure judged at the same place hold the same run's value
        summary = summarise({value.where: value for value in reversed(values)}.values(), typical_corner)
        unit = unique(units)
        if len(unit) > 1:
            raise MeasureError(f"line {label!r} mixes the units {unit}")

        def cell(value, where=True):
            if value is None:
                return ""
            return number(value.value) + (f" ({place(value.where)})" if where else "")

        if summary.count == 0:
            low, typical, high = "", "missing", ""
        elif summary.count == 1:
            only_value = summary.minimum
            low, high = "", ""
            typical = cell(only_value, where=only_value.where != typical_corner)
        else:
            low, typical, high = cell(summary.minimum), cell(summary.typical, where=False), cell(summary.maximum)
        status = unique(statuses)
        if len(status) > 1:
            status = [f"{spec.name} {text}" for (_, spec), text in zip(found, statuses)]
        if len({text for text, _ in limits}) > 1:
            limit = "; ".join(unique(text + where for text, where in limits))
        else:
            limit = limits[0][0]
        return [label, low, typical, high, "".join(unit), limit, ", ".join(unique(views)),
                ", ".join(unique(runs)) or "none", ", ".join(status)]

    def logged(self, arguments, body):
        words = arguments.split()
        if len(words) not in (2, 3):
            raise MeasureError(f"logged takes a configuration, a bench and a run's suffix: {arguments!r}")
        record = self.record(words[0])
        bench = words[1]
        suffix = words[2] if len(words) == 3 else ""
        if bench not in record.config.benches:
            raise MeasureError(f"{record.config.path} has no bench {bench}")
        corners = [corner["name"] for corner in record.config.corners]
        lines = []
        for line in body.splitlines():
            if not line.strip():
                continue
            parts = [part.strip() for part in line.split("|")]
            if len(parts) != 3 or not parts[0] or not parts[2]:
                raise MeasureError(f"logged line {line!r} is not 'FIGURES | UNITS | label'")
            names, units = parts[0].split(), [unit.strip() for unit in parts[1].split(",")]
            if len(names) != len(units):
                raise MeasureError(f"logged line {line!r} gives {len(names)} figures and {len(units)} units")
            cells = []
            for corner in corners:
                found = [log_figure(record, bench, corner, name, suffix) for name in names]
                if any(value is None for value in found):
                    cells.append("missing")
                else:
                    cells.append(", ".join(logged_text(value, unit) for value, unit in zip(found, units)))
            lines.append([parts[2], *cells])
        runs = [folder.name for folder in record.folders
                if any((folder / "spec" / bench / (f"{corner}_{suffix}" if suffix else corner)).is_dir()
                       for corner in corners)]
        caption = (f"\n\nFrom the {bench} testbench's run logs in run {', '.join(runs) or 'none'} "
                   f"({self.view(record, bench)}).")
        header = [f"{corner}, {suffix.replace('_', ' ')}" if suffix else corner for corner in corners]
        return table(["figure", *header], lines) + caption

    def runs(self):
        lines = []
        for record in self.records:
            for folder in record.folders:
                lines.append([folder.name, run_command(record, folder), f"`{folder}`", run_verdict(folder)])
        return table(["run", "command", "record", "verdict"], lines)

    def views(self):
        lines = []
        for record in self.records:
            for bench in unique(spec.bench for spec in record.config.specs):
                for spec in record.config.specs:
                    if spec.figure == f"{bench}.core_caps":
                        self.placed.add(spec.key)
                if bench in FIXED_VIEWS:
                    counted = ""
                else:
                    caps = core_caps(record, bench)
                    counted = " to ".join(unique(number(count) for count in caps)) or "missing"
                runs = unique(value.record for (row, _), value in sorted(record.values.items())
                              if row in {spec.name for spec in record.config.specs if spec.bench == bench})
                lines.append([bench, f"`{record.config.path}`", self.view(record, bench), counted,
                              ", ".join(runs) or "none"])
        return table(["testbench", "configuration", "view", "core_caps", "run"], lines)

    def open(self):
        lines = []
        specs = [spec for record in self.records for spec in record.config.specs]
        for record in self.records:
            for spec in record.config.specs:
                status = row_status(record, spec, self.pending)
                reason = pending_reason(self.pending, spec)
                if reason is None and (status.startswith("met") or status.startswith("measured")):
                    continue
                lines.append([f"{record.config.name}:{spec.name}", spec.about, status, reason or ""])
        for key, reason in self.pending:
            if not any(pending_covers(key, spec) for spec in specs):
                lines.append([key, "", "pending", reason])
        if not lines:
            return "Every row is met, and nothing is pending."
        return table(["row", "about", "status", "pending reason"], lines)


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def logged_text(value, unit):
    if unit == "code":
        if value not in (0, 1, 2, 3):
            raise MeasureError(f"trim code {value} is not 0 to 3")
        return format(int(value), "02b")
    return f"{number(value)} {unit}".strip()


def render(template, datasheet):
    def block(match):
        if match["kind"] == "rows":
            return datasheet.rows(match["arguments"], match["body"])
        return datasheet.logged(match["arguments"], match["body"])

    text = BLOCK.sub(block, template)
    text = SINGLE.sub(lambda match: getattr(datasheet, match["kind"])(), text)
    leftover = LEFTOVER.search(text)
    if leftover:
        raise MeasureError(f"unknown placeholder near {text[leftover.start():leftover.start() + 40]!r}")
    unplaced = [spec.key for record in datasheet.records for spec in record.config.specs
                if spec.key not in datasheet.placed]
    if unplaced:
        raise MeasureError(f"rows not in the template: {', '.join(unplaced)}")
    return text
