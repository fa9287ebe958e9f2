# ------------------------------------------------------------------------------
# checks.py   input checks shared by the model
# ------------------------------------------------------------------------------

import math

import numpy as np


class ModelError(ValueError):
    pass


def number(name, value, positive=False, minimum=None):
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number") from error
    if not math.isfinite(result):
        raise ModelError(f"{name} is not finite")
    if positive and result <= 0:
        raise ModelError(f"{name} must be positive, not {result:g}")
    if minimum is not None and result < minimum:
        raise ModelError(f"{name} must be at least {minimum:g}, not {result:g}")
    return result


def whole(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ModelError(f"{name} must be at least {minimum}, not {value}")
    return int(value)


def series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ModelError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ModelError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def increasing(name, values, minimum=2):
    array = series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} is not strictly increasing")
    return array
