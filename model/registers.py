# Reset values of the gain registers

from .errors import ModelError

# Acquisition gains, as the four registers of the first page hold them
TDC_PROPORTIONAL = 6
TDC_INTEGRAL = 6
BANG_PROPORTIONAL = 8
BANG_INTEGRAL = 24

# In-lock gains, in eighths of the acquisition unit
TDC_PROPORTIONAL_LOCK = 16
TDC_INTEGRAL_LOCK = 24
BANG_PROPORTIONAL_LOCK = 16
BANG_INTEGRAL_LOCK = 24

RESET = {
    "tdc_proportional": TDC_PROPORTIONAL,
    "tdc_integral": TDC_INTEGRAL,
    "bang_proportional": BANG_PROPORTIONAL,
    "bang_integral": BANG_INTEGRAL,
    "tdc_proportional_lock": TDC_PROPORTIONAL_LOCK,
    "tdc_integral_lock": TDC_INTEGRAL_LOCK,
    "bang_proportional_lock": BANG_PROPORTIONAL_LOCK,
    "bang_integral_lock": BANG_INTEGRAL_LOCK,
}


def mode_gains(mode):
    """Return (kp, ki, kp_lock, ki_lock) of a mode, "tdc" or "bang_bang"."""
    if mode == "tdc":
        return TDC_PROPORTIONAL, TDC_INTEGRAL, TDC_PROPORTIONAL_LOCK, TDC_INTEGRAL_LOCK
    if mode == "bang_bang":
        return BANG_PROPORTIONAL, BANG_INTEGRAL, BANG_PROPORTIONAL_LOCK, BANG_INTEGRAL_LOCK
    raise ModelError(f"no gain registers for mode {mode!r}")
