"""Reading figures and converter codes out of an ngspice log."""

import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_WINDOW = re.compile(r"\bfrom=\s*(\S+)\s+to=\s*(\S+)")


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


def log_windows(text):
    """{name: (from, to)} in seconds of the measures that print their window."""
    windows = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        window = _WINDOW.search(match[3])
        if not window:
            continue
        name = match[1].lower()
        if not (_NUMBER.fullmatch(window[1]) and _NUMBER.fullmatch(window[2])):
            raise ValueError(f"{name} has a garbled window: {line.strip()}")
        windows[name] = (float(window[1]), float(window[2]))
    return windows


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


def read_dac_codes(path):
    """({code: topp}, {code: topn}) in volts from the table the dac deck writes in uV."""
    topp, topn = {}, {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            continue
        code = int(float(fields[0]))
        topp[code] = float(fields[1]) * 1e-6
        topn[code] = float(fields[2]) * 1e-6
        # A failed measure leaves 1e9 V behind, far outside the supplies.
        if not (-0.5 < topp[code] < 2.0 and -0.5 < topn[code] < 2.0):
            raise ValueError(f"code {code} was not measured")
    if not topp:
        raise ValueError(f"{path} holds no codes")
    return topp, topn
