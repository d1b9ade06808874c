"""hilpll loop model"""

from model.compare import model_error_pct, settle_time, worst_in_window, worst_low
from model.edges import EdgeLoop, FilterNetwork, Response, frequency_step_response, phase_step_response, simulate
from model.linear import (
    bandwidth_hz,
    closed_loop,
    crossover_hz,
    integrated_jitter_s,
    open_loop,
    phase_margin_deg,
    reset_offset_s,
    step_error,
    transimpedance,
)
from model.parameters import DIVIDE, F_REF, LoopParameters, TuningTable, parameters_from_benches, tuning_from_lock
