"""Input checks shared by the project's measurements."""

import numpy as np


def finite(values, what, error=ValueError):
    """values as a float array, refused with error when empty, not numbers, NaN or infinite."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as caught:
        raise error(f"{what} are not numbers: {caught}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise error(f"{what} are empty or hold NaN or infinity")
    return array
