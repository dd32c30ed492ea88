import math
import numbers

CODES = 16
STEP_TOLERANCE = 1e-6   # of the mean step; inputs read back from text files round


def check_ramp(inputs, codes):
    """Inputs and codes of a rising ramp with uniform steps, and its step."""
    try:
        levels = [float(value) for value in inputs]
    except (TypeError, ValueError):
        raise ValueError("ramp input is not a number") from None
    if len(levels) < 2:
        raise ValueError("a ramp needs two or more samples")
    if not all(math.isfinite(value) for value in levels):
        raise ValueError("ramp input is not a finite number")
    values = []
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise ValueError(f"code {code!r} is not an integer")
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} out of range")
        values.append(int(code))
    if len(values) != len(levels):
        raise ValueError(f"{len(levels)} inputs but {len(values)} codes")

    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise ValueError("ramp inputs must rise")
    for earlier, later in zip(levels, levels[1:]):
        if abs(later - earlier - step) > STEP_TOLERANCE * step:
            raise ValueError(f"ramp step {later - earlier} differs from the mean step {step}")
    return levels, values, step


def transition_level(inputs, codes, code):
    """Input at which the output reaches `code`: v_first + (samples below code - 1/2) x step.

    The count, not the first crossing, so noise on either side of the transition
    averages out. The window must hold samples both below and at or above the code.
    """
    levels, values, step = check_ramp(inputs, codes)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 1 <= code < CODES:
        raise ValueError(f"transition code {code!r} outside 1 to {CODES - 1}")
    below = sum(1 for value in values if value < code)
    if below == 0:
        raise ValueError(f"no code below {code} in the window starting at {levels[0]}")
    if below == len(values):
        raise ValueError(f"every code is below {code} in the window ending at {levels[-1]}")
    return levels[0] + (below - 0.5) * step
