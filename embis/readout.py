"""Reading figures and converter codes out of an ngspice log."""

import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def log_values(text):
    """{name: value} of the 'name = number' lines that .meas and print write.

    A name printed twice with different values, or a value that is not one
    finite number, raises ValueError, because the figures resting on it
    would be wrong.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not _NUMBER.fullmatch(word):
            if word.lower() in ("failed", "nan", "inf", "-inf"):
                raise ValueError(f"{name} has no value: {line.strip()}")
            continue
        value = float(word)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        if name in found and found[name] != value:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = value
    return found


def converter_points(values, count):
    """(levels, codes) of conversions 1 to count, from vinK and codeK.

    Codes come from the result register through a 1 V a bit bridge, so each
    must lie on an integer; anything else means the register held an
    unknown bit.
    """
    if count < 2:
        raise ValueError("at least two conversions are needed")
    levels, codes = [], []
    for index in range(1, count + 1):
        for name in (f"vin{index}", f"code{index}"):
            if name not in values:
                raise ValueError(f"{name} is missing from the log")
        code = values[f"code{index}"]
        if abs(code - round(code)) > 1e-3 or not 0 <= round(code) <= 1023:
            raise ValueError(f"code{index} = {code} is not a 10-bit code")
        levels.append(values[f"vin{index}"])
        codes.append(int(round(code)))
    return levels, codes
