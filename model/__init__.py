"""hilpll loop model"""

from model.compare import model_error_pct, settle_time, worst_in_window, worst_low
from model.edges import FilterNetwork, Response, frequency_step_response, phase_step_response, simulate
from model.edges import EdgeLoop
from model.linear import (
    bandwidth_hz,
    closed_loop,
    crossover_hz,
    integrated_jitter_s,
    open_loop,
    phase_margin_deg,
    step_error,
    transimpedance,
)
from model.parameters import DIVIDE, F_REF, LoopParameters, TuningTable, parameters_from_benches
from model.linear import reset_offset_s
from model.parameters import tuning_from_lock
