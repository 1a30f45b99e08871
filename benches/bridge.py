import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from embis.bridge import analyse, read_cdac, size_mim  # noqa: E402
from embis.ngspice import mim_fit  # noqa: E402

FAIL = 99.0
ROW_FIGURES = ("top_lsb_total_ff", "msb_excess_coupling_ff", "step_abs_lsb")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        array = read_cdac(os.environ["SIGNOFF_NETLIST"])
        if not header.is_file():
            raise FileNotFoundError(f"no header at {header}")
        mim = mim_fit(folder, header, array.shapes())
        result = analyse(array, mim)
        target_mim = result.cb_target - result.cb_parasitic
        target_w, target_l = size_mim(mim, target_mim)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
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
    worst_excess = max(abs(result.msb_excess[0]), abs(result.rollover_excess[0]))
    print(f"msb_excess_coupling_ff = {worst_excess:.4f}")
    print(f"msb_excess_signed_ff = {result.msb_excess[0]:.4f}")
    print(f"msb_rollover_excess_signed_ff = {result.rollover_excess[0]:.4f}")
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
          f"largest MSB excess on {result.msb_excess[1]}, "
          f"largest at a major rollover on {result.rollover_excess[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
