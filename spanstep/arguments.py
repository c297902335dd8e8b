# ==============================================================================
# arguments.py   checks of scalar arguments
# ==============================================================================
import math
import numbers


def real_number(value, name):
    """value as a finite float, or a ValueError that names the argument."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def positive_number(value, name):
    value = real_number(value, name)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value
