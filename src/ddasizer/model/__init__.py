from .amplifier import Stage, cmrr_systematic, dc_gain, offset_sigma, second_pole
from .loop import follower, follower_figures
from .network import Network, loop_figures, mos, tian_loop_gain
from .paper import (
    error_function,
    grounded_resistance,
    integrator_gain,
    linear_range,
    pair_current,
    pair_gm,
    saturation_current,
    triode_current,
)

__all__ = [
    "Network",
    "Stage",
    "cmrr_systematic",
    "dc_gain",
    "error_function",
    "follower",
    "follower_figures",
    "grounded_resistance",
    "integrator_gain",
    "linear_range",
    "loop_figures",
    "mos",
    "offset_sigma",
    "pair_current",
    "pair_gm",
    "saturation_current",
    "second_pole",
    "tian_loop_gain",
    "triode_current",
]
