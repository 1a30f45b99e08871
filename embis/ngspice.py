import subprocess
from pathlib import Path

from embis.bridge import MIM, Mim
from embis.readout import log_values

# Two shapes beside the array's own so that area, edge and offset separate
FIT_SHAPES = [(10.0, 10.0), (20.0, 5.0)]
MIM_FREQUENCY = 100e3


# RUNS
def run(folder, name, text, timeout=1800):
    """Write a deck into folder, run ngspice on it in batch mode and return its log.

    A run that ends with an error, or whose log says a simulation or a measure
    failed, raises RuntimeError.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice ended with {done.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "doanalyses" in lowered:
            raise RuntimeError(f"{name}: {line.strip()}")
    return log


# MIM CAPACITANCE
MIM_DECK = """\
MIM capacitance of each shape at the corner
.include {header}

{devices}

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
{measures}
.endc
.end
"""


def mim_fit(folder, header, shapes):
    """Mim of the corner from an AC run of one MIM of each shape and of the fit shapes."""
    shapes = sorted(set(shapes) | set(FIT_SHAPES))
    devices, measures = [], []
    for index, (width, length) in enumerate(shapes):
        devices.append(f"vm{index} n{index} 0 dc {{vdd}} ac 1")
        devices.append(f"xm{index} n{index} 0 {MIM} w={width:g} l={length:g}")
        measures.append(f"let mim{index}_ff = -imag(i(vm{index}))/(2*pi*{MIM_FREQUENCY:g})*1e15")
        measures.append(f"print mim{index}_ff")
    log = run(folder, "mim", MIM_DECK.format(header=header, devices="\n".join(devices),
                                             frequency=MIM_FREQUENCY, measures="\n".join(measures)))
    values = log_values(log)
    measured = {}
    for index, shape in enumerate(shapes):
        name = f"mim{index}_ff"
        if name not in values:
            raise RuntimeError(f"{name} is missing from the MIM log")
        measured[shape] = values[name]
    return Mim.fit(measured)


# NETLIST TEXT
def without_includes(path):
    """A SPICE file's text with its .include lines dropped, for cells that come from elsewhere."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.strip().lower().startswith(".include"))


def kit_cells(library, names):
    """The .subckt blocks of the named cells, copied out of a kit's cell netlist."""
    wanted = {name.lower() for name in names}
    found, keep = {}, None
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            keep = words[1].lower()
            found[keep] = []
        if keep:
            found[keep].append(line)
            if words[:1] and words[0].lower() == ".ends":
                keep = None
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"{library} has no cell {', '.join(sorted(missing))}")
    return "\n".join("\n".join(found[name]) for name in sorted(found))
