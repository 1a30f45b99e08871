import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from embis.bridge import Mim, analyse, read_cdac, size_mim  # noqa: E402
from embis.readout import log_values  # noqa: E402

FAIL = 99.0
ROW_FIGURES = ("top_lsb_coupling_ff", "msb_excess_coupling_ff", "step_abs_lsb")
FREQUENCY = 100e3
# Two shapes beside the unit and the bridge so that area, edge and offset separate
FIT_SHAPES = [(10.0, 10.0), (20.0, 5.0)]

DECK = """\
Bridge bench: MIM capacitance of the unit and the bridge at the corner
.include {header}
.option num_threads=1

{devices}

.control
ac lin 1 {frequency:g} {frequency:g}
{measures}
.endc
.end
"""


def write_deck(folder, header, shapes):
    devices, measures = [], []
    for index, (width, length) in enumerate(shapes):
        devices.append(f"vm{index} n{index} 0 dc {{vdd}} ac 1")
        devices.append(f"xm{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        measures.append(f"let mim{index}_ff = -imag(i(vm{index}))/(2*pi*{FREQUENCY:g})*1e15")
        measures.append(f"print mim{index}_ff")
    deck = folder / "bridge_mim.sp"
    deck.write_text(DECK.format(header=header, devices="\n".join(devices),
                                frequency=FREQUENCY, measures="\n".join(measures)))
    return deck


def simulate(folder, header, shapes):
    deck = write_deck(folder, header, shapes)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    (folder / "bridge_mim.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice ended with {done.returncode}")
    values = log_values(log)
    measured = {}
    for index, shape in enumerate(shapes):
        name = f"mim{index}_ff"
        if name not in values:
            raise RuntimeError(f"{name} is missing from the ngspice log")
        measured[shape] = values[name]
    return Mim.fit(measured)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        array = read_cdac(os.environ["SIGNOFF_NETLIST"])
        if not header.is_file():
            raise FileNotFoundError(f"no header at {header}")
        shapes = sorted(set(array.shapes()) | set(FIT_SHAPES))
        mim = simulate(folder, header, shapes)
        result = analyse(array, mim)
        target_mim = result.cb_target - result.cb_parasitic
        target_w, target_l = size_mim(mim, target_mim)
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"bridge: {error}", file=sys.stderr)
        for name in ROW_FIGURES:
            print(f"{name} = {FAIL}")
        return 1

    print(f"unit_ff = {result.unit:.4f}")
    print(f"c0m_ff = {result.c0m:.4f}")
    print(f"c0l_ff = {result.c0l:.4f}")
    print(f"chi_m = {result.chi_m:.6f}")
    print(f"chi_l = {result.chi_l:.6f}")
    print(f"c_l_ff = {result.c_l:.4f}")
    print(f"cpl_ff = {result.cpl:.4f}")
    print(f"cb_ff = {result.cb:.4f}")
    print(f"cb_parasitic_ff = {result.cb_parasitic:.4f}")
    print(f"cb_target_ff = {result.cb_target:.4f}")
    print(f"top_lsb_coupling_ff = {result.top_lsb[0]:.4f}")
    print(f"msb_excess_coupling_ff = {abs(result.msb_excess[0]):.4f}")
    print(f"msb_excess_signed_ff = {result.msb_excess[0]:.4f}")
    print(f"step_lsb = {result.step:.5f}")
    print(f"step_abs_lsb = {abs(result.step):.5f}")
    print(f"top_lsb_total_ff = {result.top_lsb_total:.5f}")
    print(f"mim_area_ff_um2 = {mim.area:.7f}")
    print(f"mim_edge_ff_um = {mim.edge:.7f}")
    print(f"mim_offset_ff = {mim.offset:.6f}")
    print(f"target_mim_ff = {target_mim:.4f}")
    print(f"target_w_um = {target_w:.3f}")
    print(f"target_l_um = {target_l:.3f}")
    print(f"largest top coupling to an LSB plate on {result.top_lsb[1]}, "
          f"largest MSB excess on {result.msb_excess[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
