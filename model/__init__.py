from .area import area_mm2
from .corner import Corner
from .corner_file import corner_json, load_corner
from .figures import model_figures
from .linear import charge_pump_linear, linear, second_order
from .loop import Loop, LoopState, simulate
from .package import MissingConstant, constant, read_package
from .response import bandwidth_and_peaking, centred_gain, discrete_figures, linear_worst, loop_cases
from .sequence import cold_start, linear_limits_s, linear_range_s, pull_in, relock, step_response

__all__ = ["Corner", "Loop", "LoopState", "MissingConstant", "area_mm2", "bandwidth_and_peaking", "centred_gain",
           "charge_pump_linear", "cold_start", "constant", "corner_json", "discrete_figures", "linear",
           "linear_limits_s", "linear_range_s", "linear_worst", "load_corner", "loop_cases", "model_figures", "pull_in",
           "read_package", "relock", "second_order", "simulate", "step_response"]
