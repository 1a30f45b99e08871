import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MIM = "sky130_fd_pr__cap_mim_m3_1"
CELL = "cdac"
TOP = "top"
MID = "mid"
TERMINATION = "vss"
MSB_GROUPS = {"plate9": 16, "plate8": 8, "plate7": 4, "plate6": 2, "plate5": 1, "platex": 1}
LSB_GROUPS = {"plate4": 16, "plate3": 8, "plate2": 4, "plate1": 2, "plate0": 1}
MSB_UNITS = sum(MSB_GROUPS.values())
LSB_UNITS = sum(LSB_GROUPS.values()) + 1
SWITCHED_LSB_UNITS = sum(LSB_GROUPS.values())
RATIO = 32  # weight of an MSB unit in LSB-side units
GRID_UM = 0.005

_SUFFIX = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")


# NUMBERS
def spice_value(word):
    """SI value of a SPICE number such as 4.7f, 1e+06u, 2meg or 14.61fF."""
    match = _VALUE.fullmatch(word.strip().lower())
    if not match or match[3].startswith("e"):
        raise ValueError(f"{word!r} is not a SPICE number")
    value = float(match[1]) * _SUFFIX.get(match[2], 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{word!r} is not finite")
    return value


# NETLIST
@dataclass
class Array:
    """Capacitors of one cdac side: parasitics and MIM units for each pair of nets, in fF and um."""

    ports: list
    parasitic: dict = field(default_factory=dict)
    mims: dict = field(default_factory=dict)

    def coupling(self, first, second):
        return self.parasitic.get(frozenset((first, second)), 0.0)

    def units(self, first, second):
        return self.mims.get(frozenset((first, second)), [])

    def shapes(self):
        return sorted({shape for units in self.mims.values() for shape in units})


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def _scale(lines):
    scale = None
    for line in lines:
        if line.startswith(".option"):
            for word in line.split()[1:]:
                if word.startswith("scale="):
                    scale = spice_value(word[len("scale="):])
    return scale


def _length_um(word, scale):
    value = spice_value(word)
    if scale is not None:
        return value * scale * 1e6
    # The kit's MIM takes um. A value in metres (5u, 5e-06) is taken as such.
    return value * 1e6 if value < 1e-3 else value


def _split_instance(words):
    params = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
        elif params:
            raise ValueError(f"{words[0]}: {word!r} follows the parameters")
        else:
            plain.append(word)
    return plain, params


def _mim_shape(name, params, scale):
    try:
        width = _length_um(params["w"], scale)
        length = _length_um(params["l"], scale)
    except KeyError as error:
        raise ValueError(f"{name}: the MIM has no {error.args[0]}") from None
    if not (0.5 <= width <= 500 and 0.5 <= length <= 500):
        raise ValueError(f"{name}: a {width:g} um x {length:g} um MIM is not credible")
    count = spice_value(params.get("m", "1"))
    if count < 1 or count != round(count):
        raise ValueError(f"{name}: m={params['m']} is not a whole count")
    return (round(width, 6), round(length, 6)), int(count)


def _touches_core(nodes):
    return TOP in nodes or MID in nodes


def parse_cdac(text, cell=CELL):
    """The cdac subcircuit of a schematic or extracted netlist as an Array."""
    lines = _logical_lines(text)
    scale = _scale(lines)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"the netlist has no .subckt {cell}")
    ports = lines[start].split()[2:]
    array = Array(ports=[port for port in ports if "=" not in port])
    for net in (TOP, MID):
        if net not in array.ports:
            raise ValueError(f".subckt {cell} has no port {net}")

    for line in lines[start + 1:]:
        words = line.split()
        name = words[0]
        if name.startswith(".ends"):
            break
        if name.startswith(".subckt"):
            raise ValueError(f".subckt {cell} holds a nested subcircuit")
        if name.startswith("."):
            continue
        kind = name[0]
        if kind == "c":
            plain, params = _split_instance(words)
            if len(plain) == 3 and plain[2] == MIM:
                _add_mim(array, name, plain[:2], params, scale)
            elif len(plain) == 3 and not params:
                _add_parasitic(array, plain[0], plain[1], spice_value(plain[2]))
            else:
                raise ValueError(f"{name}: capacitor line not understood")
        elif kind == "x":
            plain, params = _split_instance(words)
            if len(plain) < 2:
                raise ValueError(f"{name}: instance line not understood")
            nodes, model = plain[:-1], plain[-1]
            if model == MIM:
                if len(nodes) != 2:
                    raise ValueError(f"{name}: the MIM has {len(nodes)} terminals")
                _add_mim(array, name, nodes, params, scale)
            elif "fet" in model:
                continue
            elif _touches_core(nodes):
                raise ValueError(f"{name}: {model} on {TOP} or {MID} is not understood")
        elif kind == "m":
            continue
        elif _touches_core(words[1:3]):
            raise ValueError(f"{name}: element on {TOP} or {MID} is not understood")
    else:
        raise ValueError(f".subckt {cell} has no .ends")
    return array


def _add_parasitic(array, first, second, farads):
    if first == second:
        return
    key = frozenset((first, second))
    array.parasitic[key] = array.parasitic.get(key, 0.0) + farads * 1e15


def _add_mim(array, name, nodes, params, scale):
    # The dummy ring of the drawn array has both plates on vss and holds no charge.
    if nodes[0] == nodes[1] == TERMINATION:
        return
    if nodes[0] == nodes[1]:
        raise ValueError(f"{name}: the MIM is shorted")
    shape, count = _mim_shape(name, params, scale)
    array.mims.setdefault(frozenset(nodes), []).extend([shape] * count)


def read_cdac(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    return parse_cdac(path.read_text(), cell)


# MIM CAPACITANCE
@dataclass
class Mim:
    """A corner's MIM capacitance, c = area*w*l + edge*(w + l) + offset in fF with w and l in um.

    Shapes that were simulated are returned as measured.
    """

    area: float
    edge: float
    offset: float
    measured: dict = field(default_factory=dict)

    @classmethod
    def fit(cls, measured):
        if len(measured) < 3:
            raise ValueError("three MIM shapes at least are needed for the fit")
        shapes = list(measured)
        values = np.array([measured[shape] for shape in shapes], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("a MIM capacitance is not a positive number")
        matrix = np.array([[w * l, w + l, 1.0] for w, l in shapes])
        if np.linalg.matrix_rank(matrix) < 3:
            raise ValueError("the MIM shapes cannot separate area and edge")
        (area, edge, offset), *_ = np.linalg.lstsq(matrix, values, rcond=None)
        worst = float(np.max(np.abs(matrix @ (area, edge, offset) - values)))
        # The kit's model is exactly of this form, so a misfit means a wrong reading.
        if worst > 1e-3 + 1e-5 * float(np.max(values)):
            raise ValueError(f"the MIM readings miss an area and edge fit by {worst:.4f} fF")
        return cls(float(area), float(edge), float(offset),
                   {(round(w, 6), round(l, 6)): float(c) for (w, l), c in measured.items()})

    def capacitance(self, width, length):
        key = (round(width, 6), round(length, 6))
        if key in self.measured:
            return self.measured[key]
        return self.area * width * length + self.edge * (width + length) + self.offset


def _near_square(mim, wanted_ff, grid, spread=1.15):
    area, edge, offset = mim.area, mim.edge, mim.offset
    if not wanted_ff > offset:
        raise ValueError(f"no MIM can give {wanted_ff} fF")
    side = (-edge + math.sqrt(edge**2 + area * (wanted_ff - offset))) / area
    for step in range(math.floor(side / grid), math.ceil(spread * side / grid) + 1):
        width = step * grid
        length = (wanted_ff - offset - edge * width) / (area * width + edge)
        for rounded in {math.floor(length / grid), math.ceil(length / grid)}:
            if 0 < rounded <= step:
                yield round(width, 3), round(rounded * grid, 3)


def size_mim(mim, wanted_ff, grid=GRID_UM, tolerance_ff=0.002):
    """(w, l) in um on the grid, w >= l and near square, whose MIM is closest to wanted_ff.

    Any pair within tolerance_ff counts as exact, and the squarest of those is taken.
    """
    def key(shape):
        error = abs(mim.area * shape[0] * shape[1] + mim.edge * sum(shape) + mim.offset - wanted_ff)
        return max(error, tolerance_ff), shape[0] - shape[1]

    return min(_near_square(mim, wanted_ff, grid), key=key)


# CHARGE EQUATIONS
def bridge_target(c0m, c0l, c_l):
    """Total mid-to-top capacitance that gives an LSB-side unit exactly c0m/32 at top."""
    divisor = RATIO * c0l - c0m
    if divisor <= 0:
        raise ValueError("the LSB-side units are too small for any bridge")
    return c_l * c0m / divisor


def lsb_unit_weight(c0l, c_l, cb):
    return c0l * cb / (cb + c_l)


def rollover_step(c0m, c0l, c_l, cb, top_lsb_total=0.0):
    """DNL in LSB where an MSB unit turns on and the 31 switched LSB-side units turn off.

    One LSB is c0m/32. Coupling from top to the LSB plate nets adds to their weight.
    """
    switched = SWITCHED_LSB_UNITS * lsb_unit_weight(c0l, c_l, cb) + top_lsb_total
    return RATIO * (c0m - switched) / c0m - 1


@dataclass
class Bridge:
    unit: float  # mean MIM unit
    c0m: float
    c0l: float
    chi_m: float
    chi_l: float
    c_l: float
    cpl: float
    cb: float
    cb_parasitic: float
    cb_target: float
    top_lsb_total: float
    top_lsb: tuple  # (fF, net), largest
    msb_excess: tuple  # (signed fF, net), largest magnitude
    step: float
    rollover_excess: tuple = (0.0, "")  # (signed fF, groups), largest magnitude over the major rollovers

    def step_with(self, cb):
        return rollover_step(self.c0m, self.c0l, self.c_l, cb, self.top_lsb_total)


def _largest(values):
    worst = None
    for net, value in values.items():
        if worst is None or abs(value) > abs(worst[0]):
            worst = (value, net)
    return worst


def _check_units(array, plate, expected, net):
    found = len(array.units(plate, net))
    if found != expected:
        raise ValueError(f"{found} MIM units between {net} and {plate}, {expected} expected")


def analyse(array, mim):
    """The bridge figures of a parsed cdac side with the corner's MIM capacitance."""
    for plate, count in MSB_GROUPS.items():
        _check_units(array, plate, count, TOP)
    for plate, count in LSB_GROUPS.items():
        _check_units(array, plate, count, MID)
    _check_units(array, TERMINATION, 1, MID)
    allowed = {TOP: set(MSB_GROUPS) | {MID}, MID: set(LSB_GROUPS) | {TERMINATION, TOP}}
    for pair in array.mims:
        for net, others in allowed.items():
            if net in pair and not pair - {net} <= others:
                raise ValueError(f"a MIM between {' and '.join(sorted(pair))} is outside the array")
    bridge = array.units(MID, TOP)
    if not bridge:
        raise ValueError("no bridge MIM between mid and top")

    def mims(first, second):
        return sum(mim.capacitance(w, l) for w, l in array.units(first, second))

    mim_msb = sum(mims(TOP, plate) for plate in MSB_GROUPS)
    mim_lsb = sum(mims(MID, plate) for plate in LSB_GROUPS)
    top_msb = {plate: array.coupling(TOP, plate) for plate in MSB_GROUPS}
    mid_lsb = {plate: array.coupling(MID, plate) for plate in LSB_GROUPS}
    across_msb = sum(top_msb.values()) / MSB_UNITS
    across_lsb = sum(mid_lsb.values()) / SWITCHED_LSB_UNITS
    c0m = mim_msb / MSB_UNITS + across_msb
    c0l = mim_lsb / SWITCHED_LSB_UNITS + across_lsb

    on_mid = {net for pair in [*array.parasitic, *array.mims] if MID in pair for net in pair} - {MID, TOP}
    c_l = sum(array.coupling(MID, net) + mims(MID, net) for net in on_mid)
    cb_parasitic = array.coupling(MID, TOP)
    cb = mims(MID, TOP) + cb_parasitic

    top_lsb = {plate: array.coupling(TOP, plate) for plate in LSB_GROUPS}
    excess = {plate: top_msb[plate] - count * across_msb for plate, count in MSB_GROUPS.items()}
    rollovers = {}
    switched = [plate for plate in MSB_GROUPS if plate != "platex"]
    for index, plate in enumerate(switched[:-1]):
        below = switched[index + 1:]
        rollovers[f"{plate} against {'+'.join(below)}"] = excess[plate] - sum(excess[net] for net in below)
    top_lsb_total = sum(top_lsb.values())

    return Bridge(
        unit=(mim_msb + mim_lsb) / (MSB_UNITS + SWITCHED_LSB_UNITS),
        c0m=c0m,
        c0l=c0l,
        chi_m=across_msb / (mim_msb / MSB_UNITS),
        chi_l=across_lsb / (mim_lsb / SWITCHED_LSB_UNITS),
        c_l=c_l,
        cpl=c_l - LSB_UNITS * c0l,
        cb=cb,
        cb_parasitic=cb_parasitic,
        cb_target=bridge_target(c0m, c0l, c_l),
        top_lsb_total=top_lsb_total,
        top_lsb=_largest(top_lsb),
        msb_excess=_largest(excess),
        step=rollover_step(c0m, c0l, c_l, cb, top_lsb_total),
        rollover_excess=_largest(rollovers),
    )


# CENTRING
def centred_bridge(first, second, first_mim, second_mim, grid=GRID_UM):
    """(w, l) of the near-square bridge MIM whose rollover steps at two corners are equal and opposite.

    first and second are the Bridge results of the two corners, each with its own Mim. The bridge
    stays as square as a unit, because a long one balances the corners on the MIM model's edge term
    while the met4 beside its edges, and so its share of the extraction error, departs from a unit's.
    """
    def steps(width, length):
        return (first.step_with(first_mim.capacitance(width, length) + first.cb_parasitic),
                second.step_with(second_mim.capacitance(width, length) + second.cb_parasitic))

    # Bisect a square side for equal and opposite steps, then search the grid just around it.
    low, high = 0.5, 200.0
    if (sum(steps(low, low)) > 0) == (sum(steps(high, high)) > 0):
        raise ValueError("no bridge centres the two corners")
    for _ in range(100):
        middle = (low + high) / 2
        if (sum(steps(middle, middle)) > 0) == (sum(steps(low, low)) > 0):
            low = middle
        else:
            high = middle
    wanted = first_mim.area * low * low + first_mim.edge * 2 * low + first_mim.offset

    def key(shape):
        worst = max(abs(step) for step in steps(*shape))
        return round(worst, 4), shape[0] - shape[1]

    return min(_near_square(first_mim, wanted, grid, spread=1.03), key=key)
