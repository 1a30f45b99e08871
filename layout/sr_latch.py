"""Draw the SR latch (cell sr_latch) into a GDS file.

Usage: python3 layout/sr_latch.py build/sr_latch.gds
"""
import sys
from pathlib import Path

import klayout.db as db

from devices import (DIFF, GAP, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, Cell, size, snap,
                     spice_devices)

# ROWS, BOTTOM UP
PTAP_Y = 0.0
N_BOTTOM = 0.75
RISE = 0.36       # gate contacts from the diffusions, clear of the column li
TRACK = 0.6
TAP_CLEAR = 0.55

# The output strips run through the channel on the inner columns. The cross-coupled
# gates are contacted inward of them, so that the two tracks joining outputs to
# gates never cross.
INNER = 0.9
CROSS_PAD = 0.45

# The r and s inputs rise on met3 from between the q and q_b tracks, so that each
# has one track just below its landing and one just above, and both load the
# StrongARM outputs alike.
LIFT = 0.25

# Each NOR gate as drawn on the left: PMOS vdda | r | qm | q_b | q, NMOS q | r | vss | q_b | q.
GATES = {"outer": ("xq1", "xq3"), "inner": ("xq2", "xq4")}
PAIRS = [("xq1", "xb1"), ("xq2", "xb2"), ("xq3", "xb3"), ("xq4", "xb4")]


def read_sizes():
    devices = spice_devices("sr_latch")
    found = {}
    for pair in PAIRS:
        left, right = (tuple(size(devices, name, "w", "l")) + (devices[name][1],) for name in pair)
        if left != right:
            raise SystemExit(f"sr_latch.py: {pair[0]} and {pair[1]} differ, the halves are drawn as mirror images")
        for name in pair:
            if devices[name][2].get("nf", 1) != 1:
                raise SystemExit(f"sr_latch.py: {name} is drawn as a single finger, the schematic has nf")
        found[pair[0]] = left
    for row in (("xq1", "xq2"), ("xq3", "xq4")):
        if found[row[0]][0] != found[row[1]][0]:
            raise SystemExit(f"sr_latch.py: {row[0]} and {row[1]} share a diffusion and need one width")
    return found


class Levels:
    """Heights of the rows and channel tracks."""

    def __init__(self, sizes):
        self.n_top = N_BOTTOM + sizes["xq3"][0]
        self.cross = self.n_top + RISE          # r and s contacts, the q track
        self.p_bottom = self.cross + TRACK + RISE
        self.p_top = self.p_bottom + sizes["xq1"][0]
        self.ntap = self.p_top + TAP_CLEAR
        self.bottom = PTAP_Y - 0.345
        self.top = self.ntap + 0.345 + 0.18


# LEFT HALF
def draw_half(cell, sizes, levels):
    """The NOR gate driving q. Returns the x of the r contact and of the outer column."""
    length = max(value[1] for value in sizes.values())
    inner_gate = -INNER - 0.145 - length / 2
    outer_gate = inner_gate - length - GAP
    outer = outer_gate - length / 2 - 0.145
    middle = (inner_gate + outer_gate) / 2

    # diffusions, PMOS with no contact on its series node
    for bottom, top in ((N_BOTTOM, levels.n_top), (levels.p_bottom, levels.p_top)):
        cell.box(DIFF, outer - 0.145, bottom, -INNER + 0.145, top)
    for x in (outer, middle, -INNER):
        cell.contact_column(x, N_BOTTOM, levels.n_top)
    for x in (outer, -INNER):
        cell.contact_column(x, levels.p_bottom, levels.p_top)

    # gates from the NMOS row through the channel to the PMOS row
    for gate, (pmos, nmos) in ((outer_gate, GATES["outer"]), (inner_gate, GATES["inner"])):
        n_length, p_length = sizes[nmos][1], sizes[pmos][1]
        cell.box(POLY, gate - n_length / 2, N_BOTTOM - 0.13, gate + n_length / 2, levels.cross)
        cell.box(POLY, gate - p_length / 2, levels.cross, gate + p_length / 2, levels.p_top + 0.13)

    # The r contact leans outward to keep 0.21 um of poly spacing from the q_b gate.
    r_pad = outer_gate - 0.02
    cell.gate_contact(r_pad, levels.cross)
    cell.box(MET1, r_pad - 0.16, levels.cross, r_pad + 0.16, levels.cross + LIFT)
    cell.via(1, r_pad, levels.cross + LIFT)
    cell.box(POLY, inner_gate, levels.cross - 0.17, -CROSS_PAD, levels.cross + 0.17)
    cell.gate_contact(-CROSS_PAD, levels.cross)
    cell.box(MET1, -CROSS_PAD - 0.13, levels.cross, -CROSS_PAD + 0.13, levels.cross + TRACK)

    # q: through the channel, and the outer NMOS drain over to the inner one
    cell.box(MET1, -INNER - 0.13, levels.n_top, -INNER + 0.13, levels.p_bottom)
    n_middle = (N_BOTTOM + levels.n_top) / 2
    for x in (outer, -INNER):
        cell.via(1, x, n_middle, upright=True)
    cell.box(MET2, outer - 0.13, n_middle - 0.16, -INNER + 0.13, n_middle + 0.16)
    cell.box(MET2, -INNER - 0.15, levels.bottom, -INNER + 0.15, n_middle)

    # supplies
    cell.box(MET1, middle - 0.13, PTAP_Y, middle + 0.13, N_BOTTOM)
    cell.box(MET1, outer - 0.13, levels.p_top, outer + 0.13, levels.ntap)
    return r_pad, outer


def main(path):
    sizes = read_sizes()
    levels = Levels(sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "sr_latch")
    half = Cell(layout, "sr_latch_half")

    # HALVES
    r_pad, outer = draw_half(half, sizes, levels)
    cell.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans()))
    cell.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.M90)))
    cell.cell.flatten(True)

    # CROSS-COUPLING
    q_b = levels.cross + TRACK
    for strip, pad, y in ((-INNER, CROSS_PAD, levels.cross), (INNER, -CROSS_PAD, q_b)):
        cell.via(1, strip, y, upright=True)
        cell.via(1, pad, y, upright=True)
        cell.bus(MET2, [strip, pad], y)

    # INPUTS UP TO THE TOP EDGE, ON MET3 AS THE STRONGARM OUTPUTS ARRIVE
    for side, name in ((1, "r"), (-1, "s")):
        x = side * r_pad
        cell.via(2, x, levels.cross + LIFT)
        cell.box(MET3, x - 0.165, levels.cross + LIFT, x + 0.165, levels.top)
        cell.label(MET3, name, x, levels.top - 0.2)

    # TAPS AND RAILS
    edge = snap(-outer + 0.145 + 0.3)
    for y, well, name in ((PTAP_Y, False, "vss"), (levels.ntap, True, "vdda")):
        cell.tap(-edge, edge, y, well)
        cell.box(MET1, -edge, y - 0.2, edge, y + 0.2)
        cell.label(MET1, name, -edge + 0.3, y)

    # WELL AND IMPLANTS
    diffusion = -outer + 0.145
    cell.implant(NSDM, -diffusion, N_BOTTOM, diffusion, levels.n_top, 0.125)
    cell.implant(PSDM, -diffusion, levels.p_bottom, diffusion, levels.p_top, 0.125)
    cell.box(NWELL, -edge - 0.2, (levels.n_top + levels.p_bottom) / 2, edge + 0.2, levels.top)

    # OUTPUTS
    cell.label(MET2, "q", -INNER, levels.bottom + 0.2)
    cell.label(MET2, "q_b", INNER, levels.bottom + 0.2)

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1])
