"""Converter power by block, from the supply and ammeter averages of the adc bench."""

import math
import re

# Block of each cell whose vdda current the deck averages as isupply_CELL
CELL_BLOCKS = {"preamp": "preamp", "bias": "bias", "strongarm": "latch", "sr_latch": "latch"}
BLOCKS = ("preamp", "bias", "latch", "rest", "vref", "vcm")
SUPPLY = "vdda"

_CURRENT = re.compile(r"isupply_(\w+)")
_NEEDED = ("pvdda", "pvref", "pvcm", "power_mw", "supply_vdd_v", "supply_vref_v", "supply_vcm_v")


# NETLIST
def _statements(netlist):
    statements = []
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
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


def ports(netlist, cell):
    for words in _statements(netlist):
        words = [word.lower() for word in words]
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise ValueError(f"subcircuit {cell} is not in the netlist")


def subcircuit_names(netlist):
    return [words[1].lower() for words in _statements(netlist) if words[0].lower() == ".subckt" and len(words) > 1]


def check_ammeters(cells, parents):
    """Every instance of a cell of the split must take vdda through its own 0 V source.

    cells holds the cells' subcircuits, which give the place of the supply port,
    and parents the subcircuits that instantiate them. The ammeter of CELL is
    named vCELL, runs from vdda to the instance's supply net, and nothing else
    touches that net.
    """
    places = {}
    for cell in CELL_BLOCKS:
        names = ports(cells, cell)
        if SUPPLY not in names:
            raise ValueError(f"subcircuit {cell} has no port {SUPPLY}")
        places[cell] = names.index(SUPPLY)
    found = dict.fromkeys(CELL_BLOCKS, 0)
    for parent in subcircuit_names(parents):
        body = subcircuit(parents, parent)
        for cell, place in places.items():
            for words in body:
                if words[0][0] != "x" or words[-1] != cell:
                    continue
                found[cell] += 1
                net = words[1 + place]
                meters = [w for w in body if w[0][0] == "v" and w[1:3] == [SUPPLY, net]]
                if net == SUPPLY or len(meters) != 1 or meters[0][0] != f"v{cell}" or meters[0][3:] not in (["0"], ["dc", "0"]):
                    raise ValueError(f"{parent}.{words[0]} ({cell}) takes {SUPPLY} through no ammeter v{cell}")
                others = [w[0] for w in body if net in w[1:] and w is not words and w is not meters[0]]
                if others:
                    raise ValueError(f"{', '.join(others)} in {parent} shares the ammeter net {net} of {cell}")
    missing = [cell for cell, count in found.items() if count != 1]
    if missing:
        raise ValueError(f"{', '.join(missing)} is not instantiated exactly once")


# SPLIT
def supply_currents(values, windows):
    """{cell: amps} of the isupply_CELL averages, each over the window of pvdda."""
    if "pvdda" not in windows:
        raise ValueError("pvdda has no averaging window in the log")
    window = windows["pvdda"]
    measured = {}
    for name, value in values.items():
        match = _CURRENT.fullmatch(name)
        if not match:
            continue
        if match[1] not in CELL_BLOCKS:
            raise ValueError(f"{name} names no cell of the power split")
        # A vector the run does not have averages to 0 with to=0 instead of failing.
        span = windows.get(name)
        if span is None or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(span, window)):
            raise ValueError(f"{name} is not averaged over the window of pvdda")
        if not value > 0:
            raise ValueError(f"{name} = {value:g} A does not flow from {SUPPLY} into the cell")
        measured[match[1]] = value
    missing = [cell for cell in CELL_BLOCKS if cell not in measured]
    if missing:
        raise ValueError(f"no isupply line for {', '.join(missing)}")
    return measured


def block_power(values, windows, cells, parents):
    """{block: watts} over the window of power_mw, in the order of BLOCKS.

    The rest is what VDDA delivers beyond the named blocks (decoders and
    leakage). VDDA, VREF and VCM together must give the deck's power_mw.
    """
    for name in _NEEDED:
        if name not in values:
            raise ValueError(f"{name} is missing from the log")
    measured = supply_currents(values, windows)
    check_ammeters(cells, parents)

    vdd = values["supply_vdd_v"]
    power = dict.fromkeys(BLOCKS, 0.0)
    for cell, block in CELL_BLOCKS.items():
        power[block] += vdd * measured[cell]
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
