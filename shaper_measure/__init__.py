from .errors import MeasureError, run_script
from .logs import printed_count, printed_figure
from .netlist import active_devices_on, count_capacitors
from .linearity import FULL_SCALE, inl_amplitudes, inl_percent, inl_residuals
from .record import read_sim_output, row_cell
from .power import PowerFigures, power_figures
from .pulse import PulseFigures, measure_pulse, rising_edge
from .spectrum import Photopeak, TrainHeights, input_steps, measure_train, photopeak, pileup_classes
from .stress import Finger, group_fingers, read_fingers, referred_offset_mv, worst_offset
from .trim import TrimChoice, choose_trim, code_spread_pct
from .wakeup import ReadyCheck, Release, check_ready, release_excursion, settle_time, wakeup_us
from .wrdata import read_wrdata

__all__ = [
    "active_devices_on",
    "FULL_SCALE",
    "Finger",
    "MeasureError",
    "Photopeak",
    "PowerFigures",
    "PulseFigures",
    "ReadyCheck",
    "Release",
    "TrainHeights",
    "TrimChoice",
    "check_ready",
    "choose_trim",
    "code_spread_pct",
    "count_capacitors",
    "group_fingers",
    "inl_amplitudes",
    "inl_percent",
    "inl_residuals",
    "input_steps",
    "measure_pulse",
    "measure_train",
    "photopeak",
    "pileup_classes",
    "power_figures",
    "printed_count",
    "printed_figure",
    "read_fingers",
    "read_sim_output",
    "read_wrdata",
    "release_excursion",
    "referred_offset_mv",
    "rising_edge",
    "run_script",
    "row_cell",
    "settle_time",
    "wakeup_us",
    "worst_offset",
]
