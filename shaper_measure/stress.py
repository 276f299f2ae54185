import csv
import math
from dataclasses import dataclass

from .errors import MeasureError

FINGER_COLUMNS = ["block", "group", "half", "device", "finger", "w_um", "l_um", "sa_um", "sb_um"]

# Extra source current on the A side unbalances the folded cascode as less pair current there
# does, and an extra sink current as more pair current.
REFERRAL = {"pair": 1, "sources": -1, "sinks": 1}


@dataclass(frozen=True)
class Finger:
    block: str
    group: str
    half: str
    device: str
    finger: int
    w: float
    l: float
    sa: float
    sb: float


def _parse_finger(row, number, path):
    if len(row) != len(FINGER_COLUMNS):
        raise MeasureError(f"{path}, line {number}: {len(row)} fields, not {len(FINGER_COLUMNS)}")
    block, group, half, device = (field.strip() for field in row[:4])
    if not block or not group or not device or half not in ("A", "B"):
        raise MeasureError(f"{path}, line {number}: not a block, group, half A or B and device")
    try:
        finger = int(row[4])
        sizes = [float(field) for field in row[5:]]
    except ValueError:
        raise MeasureError(f"{path}, line {number}: not a finger number and four sizes") from None
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise MeasureError(f"{path}, line {number}: a size is not a positive number")
    return Finger(block, group, half, device, finger, *sizes)


def read_fingers(path):
    """The matched fingers from the table that the layout script writes beside the GDS."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"no finger table: {error}") from None
    if not rows or [field.strip() for field in rows[0]] != FINGER_COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(FINGER_COLUMNS)}")
    fingers = [_parse_finger(row, number, path) for number, row in enumerate(rows[1:], start=2)]
    if not fingers:
        raise MeasureError(f"{path}: no fingers")
    group_fingers(fingers)
    return fingers


def group_fingers(fingers):
    """The fingers by (block, group) and half; every group holds as many A fingers as B fingers."""
    groups = {}
    for finger in fingers:
        groups.setdefault((finger.block, finger.group), {"A": [], "B": []})[finger.half].append(finger)
    for (block, group), halves in groups.items():
        if len(halves["A"]) != len(halves["B"]):
            raise MeasureError(f"{block} {group}: {len(halves['A'])} A and {len(halves['B'])} B fingers")
    return groups


def referred_offset_mv(group, current_a, current_b, gm):
    """
    The input offset in mV that a group's halves stand for when they carry current_a and
    current_b at equal bias: the gate voltage of the pair's A half over its B half that unbalances
    the amplifier alike, through gm, the transconductance of one half of the pair. The groups of
    one amplifier add.
    """
    if group not in REFERRAL:
        raise MeasureError(f"no input referral for a group named {group}")
    if not all(math.isfinite(value) and value > 0 for value in (current_a, current_b, gm)):
        raise MeasureError(f"{group}: currents {current_a}, {current_b} and gm {gm} must be positive")
    return REFERRAL[group] * 1e3 * (current_a - current_b) / gm


def worst_offset(offsets):
    """The name and value of the offset largest in size."""
    if not offsets:
        raise MeasureError("no offsets to compare")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]
