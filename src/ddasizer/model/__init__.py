from .amplifier import Stage, cmrr_systematic, dc_gain, offset_sigma, response, second_pole, unity_crossing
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
    "Stage",
    "cmrr_systematic",
    "dc_gain",
    "error_function",
    "grounded_resistance",
    "integrator_gain",
    "linear_range",
    "offset_sigma",
    "pair_current",
    "pair_gm",
    "response",
    "saturation_current",
    "second_pole",
    "triode_current",
    "unity_crossing",
]
