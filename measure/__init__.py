# ==============================================================================
# __init__.py    measurement functions of the benches and the model
# ==============================================================================
"""Every function of the package raises MeasureError on input that it cannot
measure (too few points, a missing edge, a non-finite value), so that a bench
prints no figure rather than a wrong one.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def part_number(text, parts):
    """A part from signoff's SIGNOFF_PART, a whole number in 0..parts-1."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"part {text!r} is not a number") from None
    if not value.is_integer() or not 0 <= value < parts:
        raise MeasureError(f"part {text!r} is not one of 0 to {parts - 1}")
    return int(value)


def finite_array(values, name, minimum):
    """values as a 1-D float array of at least minimum finite entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value")
    return array
