"""Check the source and drain implants of drawn cells against the kit's rules
n/psd.5a, n/psd.5b and n/psd.9, which the sign-off KLayout deck does not run.

Usage: python3 layout/implants.py build/CELL.gds [...]
"""
import sys
from pathlib import Path

import klayout.db as db

from devices import DIFF, NSDM, PSDM, TAP

ENCLOSURE = 0.125  # n/psd.5a and 5b


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def misses(layout):
    """Rule violations of one layout as [(rule, x, y)], places in um."""
    scale = round(ENCLOSURE / layout.dbu)
    diff, tap = region(layout, DIFF), region(layout, TAP)
    nsdm, psdm = region(layout, NSDM), region(layout, PSDM)
    implant = nsdm + psdm
    found = []

    # ENCLOSURE
    # Both implants are measured as one layer, so the edge where a diffusion
    # butts a tap of the other type lies inside it and needs no exception.
    for rule, inner in (("5a", diff), ("5b", tap)):
        pairs = implant.enclosing_check(inner, scale, metrics=db.Metrics.Euclidian)
        for error in pairs.polygons().merged().each():
            kind = "nsd" if not db.Region(error).interacting(nsdm).is_empty() else "psd"
            found.append((f"{kind}.{rule}", error.bbox().center()))

    # COVER
    for error in ((diff + tap) - implant).merged().each():
        found.append(("n/psd.9", error.bbox().center()))
    return [(rule, point.x * layout.dbu, point.y * layout.dbu) for rule, point in found]


def check(path):
    """Violations of the GDS at path; a missing or unreadable file, or one
    with no diffusion or tap, is an error."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: unreadable: {error}")
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"{path}: needs exactly one top cell")
    if region(layout, DIFF).is_empty() and region(layout, TAP).is_empty():
        raise SystemExit(f"{path}: no diffusion or tap to check")
    return misses(layout)


def main(paths):
    failed = False
    for path in paths:
        found = check(path)
        name = Path(path).stem
        for rule, x, y in found:
            print(f"{name}: {rule} at ({x:.3f}, {y:.3f})")
        print(f"{name}: {len(found)} implant violations")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1:]))
