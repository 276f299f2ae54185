from .errors import MeasureError
from .linearity import FULL_SCALE, inl_amplitudes, inl_percent
from .pulse import PulseFigures, measure_pulse, rising_edge
from .trim import TrimChoice, choose_trim
from .wakeup import ReadyCheck, check_ready, wakeup_us
from .wrdata import read_wrdata

__all__ = [
    "FULL_SCALE",
    "MeasureError",
    "PulseFigures",
    "ReadyCheck",
    "TrimChoice",
    "check_ready",
    "choose_trim",
    "inl_amplitudes",
    "inl_percent",
    "measure_pulse",
    "read_wrdata",
    "rising_edge",
    "wakeup_us",
]
