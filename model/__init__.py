from .area import area_mm2
from .corner import Corner
from .corner_file import corner_json, load_corner
from .linear import bandwidth_and_peaking, charge_pump_linear, linear, second_order
from .loop import Loop, LoopState, simulate
from .package import MissingConstant, constant, read_package
from .sequence import cold_start, linear_limits_s, linear_range_s, relock, step_response
from .response import centred_gain, discrete_figures
