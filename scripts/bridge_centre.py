"""Bridge MIM centred between two corners, from the logs of the shielded bench at each.

Usage: python3 scripts/bridge_centre.py SS_COLD_LOG FF_HOT_LOG
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from embis.bridge import Bridge, Mim, centred_bridge  # noqa: E402
from embis.readout import log_values  # noqa: E402

CORNER = "shielded_corner_"  # figures in the corner's wiring style
NEEDED = tuple(CORNER + name for name in ("c0m_ff", "c0l_ff", "c_l_ff", "cb_parasitic_ff", "top_lsb_total_ff")) + (
    "mim_area_ff_um2", "mim_edge_ff_um", "mim_offset_ff")


def corner(path):
    values = log_values(Path(path).read_text())
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    mim = Mim(values["mim_area_ff_um2"], values["mim_edge_ff_um"], values["mim_offset_ff"], {})
    result = Bridge(unit=0.0, c0m=values[CORNER + "c0m_ff"], c0l=values[CORNER + "c0l_ff"], chi_m=0.0, chi_l=0.0,
                    c_l=values[CORNER + "c_l_ff"], cpl=0.0, cb=0.0, cb_parasitic=values[CORNER + "cb_parasitic_ff"],
                    cb_target=0.0, top_lsb_total=values[CORNER + "top_lsb_total_ff"], top_lsb=(0.0, ""),
                    msb_excess=(0.0, ""), step=0.0)
    return result, mim


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    (slow, slow_mim), (fast, fast_mim) = corner(argv[1]), corner(argv[2])
    width, length = centred_bridge(slow, fast, slow_mim, fast_mim)
    for name, result, mim in (("ss_cold", slow, slow_mim), ("ff_hot", fast, fast_mim)):
        step = result.step_with(mim.capacitance(width, length) + result.cb_parasitic)
        print(f"{name}: step {step:+.4f} LSB")
    print(f"bridge w={width:.3f} l={length:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
