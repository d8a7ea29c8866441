"""sika_meas: the measurement code of sika-rail.

The benches call these functions to turn simulator output into figures:
raw-file reading (raw), settling time (settle), window means and offsets
(offset), trim-code arithmetic (trim), the tester's bit pattern and its
source waveforms (pattern) and the tester procedure's decisions (tester).
Every function raises on an input it cannot use; none returns a zero or a
default in place of a missing measurement.
"""

from .common import MeasureError
from .raw import RawError, RawPlot, read_raw, read_raw_plots
from .settle import SettleError, last_entry_time, settle_time
from .offset import OffsetError, vos, window_mean
from .trim import (
    CODE_MAX,
    CODE_MIN,
    STEP_MAX,
    STEP_MIN,
    TrimError,
    code_to_pins,
    first_code,
    part_step,
    pins_to_code,
    round_half_away,
    second_code,
    step_ok,
)
from .pattern import ENTER, EXIT, PatternError, decode_pwl, shift_bits, tester_pwl, word_bits
from .tester import (
    Action,
    Pass,
    ProcedureResult,
    ReproducibilityError,
    TesterError,
    TesterProcedure,
    run_procedure,
)

__all__ = [
    "MeasureError",
    "RawError", "RawPlot", "read_raw", "read_raw_plots",
    "SettleError", "last_entry_time", "settle_time",
    "OffsetError", "vos", "window_mean",
    "CODE_MAX", "CODE_MIN", "STEP_MAX", "STEP_MIN", "TrimError",
    "code_to_pins", "first_code", "part_step", "pins_to_code",
    "round_half_away", "second_code", "step_ok",
    "ENTER", "EXIT", "PatternError", "decode_pwl", "shift_bits", "tester_pwl", "word_bits",
    "Action", "Pass", "ProcedureResult", "ReproducibilityError", "TesterError",
    "TesterProcedure", "run_procedure",
]
