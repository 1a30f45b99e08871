import math
from collections.abc import Mapping
from numbers import Integral, Real

import numpy as np

LSB = 1.8 / 1024
CODE_MAX = 1023
MIDSCALE_OFFSET = 511.5


# INPUT CHECKS
def _vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _codes(values, name="codes"):
    array = _vector(values, name)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} holds a value that is not a whole code")
    if np.any((array < 0) | (array > CODE_MAX)):
        raise ValueError(f"{name} holds a value outside 0..{CODE_MAX}")
    return array


def _code_key(key):
    if isinstance(key, bool) or not isinstance(key, Integral):
        raise ValueError(f"code {key!r} is not an integer")
    if not 0 <= key <= CODE_MAX:
        raise ValueError(f"code {key} is outside 0..{CODE_MAX}")
    return int(key)


# TRANSFER
def transfer_code(vdiff, lsb=LSB):
    """Ideal code of the converter for a differential input in volts."""
    if isinstance(lsb, bool) or not isinstance(lsb, Real) or not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive finite number, got {lsb!r}")
    try:
        volts = np.asarray(vdiff, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("vdiff is not a number or an array of numbers") from error
    if volts.size == 0:
        raise ValueError("vdiff is empty")
    if not np.all(np.isfinite(volts)):
        raise ValueError("vdiff holds a value that is not finite")

    codes = np.clip(np.floor(volts / lsb + MIDSCALE_OFFSET), 0, CODE_MAX).astype(int)
    return int(codes) if codes.ndim == 0 else codes


# ENDPOINT FIT
def endpoint_errors(levels, codes):
    """Signed distance of each code from the line through the lowest and highest level, in LSB."""
    levels = _vector(levels, "levels")
    codes = _codes(codes)
    if levels.size != codes.size:
        raise ValueError(f"{levels.size} levels but {codes.size} codes")
    if np.unique(levels).size != levels.size:
        raise ValueError("two levels are equal")

    low, high = np.argmin(levels), np.argmax(levels)
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    line = codes[low] + slope * (levels - levels[low])
    return codes - line


def max_endpoint_error(levels, codes):
    """Largest absolute distance from the endpoint line, in LSB."""
    return float(np.max(np.abs(endpoint_errors(levels, codes))))


# DAC ROLLOVERS
def rollover_codes():
    """Codes held by the DAC bench: both ends, then both sides of each LSB sub-array rollover."""
    codes = [0, CODE_MAX]
    for step in range(1, 32):
        codes += [32 * step - 1, 32 * step]
    return codes


def rollover_dnl(volts):
    """DNL in LSB of the 31 rollover steps (codes 32m-1 to 32m, m = 1..31)."""
    if not isinstance(volts, Mapping):
        raise ValueError("volts must map each code to volts")

    output = {}
    for key, value in volts.items():
        code = _code_key(key)
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"code {code} has no finite voltage ({value!r})")
        output[code] = float(value)

    missing = [code for code in rollover_codes() if code not in output]
    if missing:
        raise ValueError(f"codes missing: {missing}")

    lsb = (output[CODE_MAX] - output[0]) / CODE_MAX
    if lsb == 0:
        raise ValueError("codes 0 and 1023 give the same voltage")

    steps = np.arange(1, 32)
    above = np.array([output[32 * step] for step in steps])
    below = np.array([output[32 * step - 1] for step in steps])
    return (above - below) / lsb - 1


# STATIC LINEARITY
def dnl_inl(transitions):
    """DNL and endpoint INL in LSB from the code transition levels, first to last.

    The LSB is the span of the end transitions over their count less one. DNL has
    one value per inner code, and INL one per transition, positive where a
    transition lies above the endpoint line. Equal neighbouring transitions are a
    missing code (DNL of -1), while a transition below its predecessor is rejected.
    """
    levels = _vector(transitions, "transitions")
    widths = np.diff(levels)
    if np.any(widths < 0):
        raise ValueError("transitions are not in ascending order")
    if levels[-1] == levels[0]:
        raise ValueError("first and last transitions are equal")

    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = widths / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl
