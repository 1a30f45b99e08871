import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from embis.bridge import analyse, read_cdac  # noqa: E402
from embis.ngspice import mim_fit  # noqa: E402
from embis.shielded import (NOMINAL, ROWS, corner_style, extract, figures, kit_tech, magicrc,  # noqa: E402
                            shielded_tech)

FAIL = 99.0
GDS = ROOT / "build" / "cdac.gds"


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        stock = read_cdac(os.environ["SIGNOFF_NETLIST"])
        style = corner_style(os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_CAP"])
        if not gds.is_file():
            raise FileNotFoundError(f"no layout at {gds}")
        if not header.is_file():
            raise FileNotFoundError(f"no header at {header}")

        # Shielded extractions
        tech = shielded_tech(kit_tech(), folder)
        rc = folder / "shielded.magicrc"
        rc.write_text(magicrc(tech))
        nominal = read_cdac(extract(gds, folder / "shielded_nominal", rc, NOMINAL))
        corner = nominal if style == NOMINAL else read_cdac(extract(gds, folder / "shielded_corner", rc, style))

        # Bridge figures with the corner's MIM
        mim = mim_fit(folder, header, sorted({*stock.shapes(), *nominal.shapes(), *corner.shapes()}))
        found = figures(analyse(stock, mim), analyse(nominal, mim), analyse(corner, mim))
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"shielded: {error}", file=sys.stderr)
        for name in ROWS:
            print(f"{name} = {FAIL}")
        return 1

    for name, value, decimals in found:
        print(f"{name} = {value:.{decimals}f}")
    print(f"mim_area_ff_um2 = {mim.area:.7f}")
    print(f"mim_edge_ff_um = {mim.edge:.7f}")
    print(f"mim_offset_ff = {mim.offset:.6f}")
    print(f"corner style {style}, nominal style {NOMINAL}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
