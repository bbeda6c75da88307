# ---------------------------------------------------------------------------
# pick.py  worst of one figure's values over corners and samples
# ---------------------------------------------------------------------------

import math
import numbers

from meas import MeasError


def worst(values, sense):
    """(value, index) of the smallest value for sense 'min', of the largest for 'max',
    the first on a tie. MeasError on an empty list, another sense or a value that
    is not a finite number."""
    if sense not in ("min", "max"):
        raise MeasError(f"sense must be 'min' or 'max', not {sense!r}")
    values = list(values)
    if not values:
        raise MeasError("no values to pick the worst of")
    for i, v in enumerate(values):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
            raise MeasError(f"value {i} ({v!r}) is not a finite number")
    pick = min if sense == "min" else max
    i = pick(range(len(values)), key=lambda k: values[k])
    return values[i], i
