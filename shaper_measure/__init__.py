from .errors import MeasureError, run_script
from .logs import printed_count, printed_figure
from .netlist import count_capacitors
from .linearity import FULL_SCALE, inl_amplitudes, inl_percent, inl_residuals
from .record import read_sim_output, row_cell
from .power import PowerFigures, power_figures
from .pulse import PulseFigures, measure_pulse, rising_edge
from .spectrum import Photopeak, TrainHeights, input_steps, measure_train, photopeak, pileup_classes
from .trim import TrimChoice, choose_trim
from .wakeup import ReadyCheck, check_ready, wakeup_us
from .wrdata import read_wrdata

__all__ = [
    "FULL_SCALE",
    "MeasureError",
    "Photopeak",
    "PowerFigures",
    "PulseFigures",
    "ReadyCheck",
    "TrainHeights",
    "TrimChoice",
    "check_ready",
    "choose_trim",
    "count_capacitors",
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
    "read_sim_output",
    "read_wrdata",
    "rising_edge",
    "run_script",
    "row_cell",
    "wakeup_us",
]
