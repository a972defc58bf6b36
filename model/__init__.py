from .lane import (BASE_LATENCY_BITS, SliceModel, offset_after_trim_mv, preamp_delay_ps, pulse_response,
                   sampling_phase_ps, trip_points_mv)
from .parameters import Parameters, ParameterError, load_parameters

__all__ = ["BASE_LATENCY_BITS", "Parameters", "ParameterError", "SliceModel", "load_parameters",
           "offset_after_trim_mv", "preamp_delay_ps", "pulse_response", "sampling_phase_ps", "trip_points_mv"]
