"""Converter power by block, from the supply and device averages of the adc bench."""

import math
import re

# Block of each cell whose vdda devices the deck averages as id_CELL_DEVICE
CELL_BLOCKS = {"preamp": "preamp", "bias": "bias", "strongarm": "latch", "sr_latch": "latch"}
BLOCKS = ("preamp", "bias", "latch", "rest", "vref", "vcm")
SUPPLY = "vdda"

_DEVICE = re.compile(r"id_(" + "|".join(sorted(CELL_BLOCKS, key=len, reverse=True)) + r")_(\w+)")
_NEEDED = ("pvdda", "pvref", "pvcm", "power_mw", "supply_vdd_v", "supply_vref_v", "supply_vcm_v")


# NETLIST
def _statements(netlist):
    statements = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and statements:
            statements[-1].extend(words[1:])
        elif words[0].startswith("+") and statements:
            statements[-1].extend([words[0][1:]] + words[1:])
        else:
            statements.append(words)
    return statements


def subcircuit(netlist, cell):
    """Element lines of one subcircuit, each a list of lower-case words."""
    body, inside, found = [], False, False
    for words in _statements(netlist):
        words = [word.lower() for word in words]
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise ValueError(f"subcircuit {cell} is defined twice")
            inside = found = True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise ValueError(f"subcircuit {cell} is not in the netlist")
    return body


def channel_nodes(words):
    """Nodes a device passes DC current between: drain and source, or both resistor ends."""
    name = words[0]
    if name[0] == "x":
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise ValueError(f"{name} is not a kit device")
        nodes, model = words[1:models[0]], words[models[0]]
        if "fet_" in model and len(nodes) == 4:
            return (nodes[0], nodes[2])
        if "__res_" in model and len(nodes) >= 2:
            return (nodes[0], nodes[1])
        if "__cap_" in model:
            return ()
        raise ValueError(f"{name} ({model}) is a device the power split does not know")
    if name[0] == "m":
        return (words[1], words[3])
    if name[0] == "r":
        return (words[1], words[2])
    if name[0] == "c":
        return ()
    raise ValueError(f"{name} is a device the power split does not know")


def check_supply_devices(netlist, measured):
    """Every current a cell draws from vdda must pass exactly one measured device.

    A device with its drain or source on vdda is counted either itself or
    through the one device in series with it, as the bias resistor feeds the
    source of xmp2. measured is {cell: {device: current}}.
    """
    for cell in CELL_BLOCKS:
        elements = {words[0]: channel_nodes(words) for words in subcircuit(netlist, cell)}
        names = set(measured.get(cell, {}))
        unknown = names - set(elements)
        if unknown:
            raise ValueError(f"{cell} holds no device {', '.join(sorted(unknown))}")
        counted = set()
        for name, nodes in elements.items():
            if SUPPLY not in nodes:
                continue
            path = [name]
            inner = [node for node in nodes if node != SUPPLY]
            if len(inner) == 1:
                partners = [other for other, theirs in elements.items() if other != name and inner[0] in theirs]
                if len(partners) == 1:
                    path.append(partners[0])
            hits = [device for device in path if device in names]
            if len(hits) != 1:
                raise ValueError(
                    f"the current {cell}.{name} draws from {SUPPLY} passes {len(hits)} measured devices, "
                    f"not exactly one of {' and '.join(path)}"
                )
            counted.update(hits)
        idle = names - counted
        if idle:
            raise ValueError(f"{', '.join(sorted(idle))} in {cell} draws no current from {SUPPLY}")


# SPLIT
def device_currents(values, windows):
    """{cell: {device: amps}} of the id_CELL_DEVICE averages, each over the window of pvdda."""
    if "pvdda" not in windows:
        raise ValueError("pvdda has no averaging window in the log")
    window = windows["pvdda"]
    measured = {}
    for name, value in values.items():
        if not name.startswith("id_"):
            continue
        match = _DEVICE.fullmatch(name)
        if not match:
            raise ValueError(f"{name} names no cell of the power split")
        # A device missing from the netlist averages to 0 with to=0 instead of failing.
        span = windows.get(name)
        if span is None or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(span, window)):
            raise ValueError(f"{name} is not averaged over the window of pvdda")
        if not value > 0:
            raise ValueError(f"{name} = {value:g} A does not flow from {SUPPLY} into the cell")
        measured.setdefault(match[1], {})[match[2]] = value
    return measured


def block_power(values, windows, netlist):
    """{block: watts} over the window of power_mw, in the order of BLOCKS.

    The rest is what VDDA delivers beyond the named blocks (decoders and
    leakage). VDDA, VREF and VCM together must give the deck's power_mw.
    """
    for name in _NEEDED:
        if name not in values:
            raise ValueError(f"{name} is missing from the log")
    measured = device_currents(values, windows)
    check_supply_devices(netlist, measured)

    vdd = values["supply_vdd_v"]
    power = dict.fromkeys(BLOCKS, 0.0)
    for cell, block in CELL_BLOCKS.items():
        power[block] += vdd * sum(measured.get(cell, {}).values())
    vdda = -vdd * values["pvdda"]
    power["rest"] = vdda - power["preamp"] - power["bias"] - power["latch"]
    if power["rest"] < 0:
        raise ValueError(f"the named blocks draw {vdda - power['rest']:.4g} W, more than VDDA delivers ({vdda:.4g} W)")
    power["vref"] = -values["supply_vref_v"] * values["pvref"]
    power["vcm"] = -values["supply_vcm_v"] * values["pvcm"]

    # power_mw is printed to six digits
    total = vdda + power["vref"] + power["vcm"]
    if not math.isclose(total, values["power_mw"] * 1e-3, rel_tol=2e-5, abs_tol=1e-10):
        raise ValueError(f"the supplies add up to {total * 1e3:.6g} mW, not power_mw = {values['power_mw']:.6g}")
    return power
