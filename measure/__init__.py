# Waveform measurements

from .clock import mean_frequency, periods
from .edges import edge_times
from .errors import MeasureError
from .phase import (LockResult, lock_status, model_error_pct, phase_errors,
                    unwrapped_phase_errors, wrap)
from .wrdata import read_wrdata
