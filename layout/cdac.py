"""Draw one Embis DAC side (cell cdac) into a GDS file.

Usage: python3 layout/cdac.py build/cdac.gds
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from devices import (CAPM, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, ROOT, TAP, VIA1, VIA2, VIA3,
                     Cell as Base, snap)

# ARRAY GEOMETRY
UNIT = 5.0        # capm side of a unit
PITCH = 7.2       # a 2.2 um channel holds one met4 line, or two aprons
COLUMNS, ROWS = 10, 6
ARRAY_Y = 27.0    # lowest dummy row
BUS_Y = [25.0, 23.8, 22.6, 21.4, 20.2, 19.0]
STRIP_OFFSETS = {1: [2.5], 2: [0.9, 4.1], 3: [0.9, 2.5, 4.1]}
LSB_X = 12 * PITCH  # two columns between the rings, for the bridge and its dummies
BRIDGE_COLUMN, BRIDGE_ROW = 11, 4
LINE = 0.5        # met4 lines of top and mid
REACH = (PITCH - UNIT - LINE) / 2  # a capm pad's met4 stub ends here, on the line
APRON = 0.8       # plates reach into the row channels, 1.4 um short of the next capm
RING_TOP = ARRAY_Y + (ROWS - 1) * PITCH + UNIT
LINE_BOTTOM = ARRAY_Y + UNIT + (PITCH - UNIT) / 2  # top lines start below the first interior row
BAR_Y = RING_TOP + 1.7  # top's via stack on the bar keeps its met3 1.34 um from the capm below

# Common centroid on the 4 x 8 interior: each pair of places symmetric about
# the centre belongs to one group.
MSB_MAP = ["99877899",
           "998x6899",
           "99865899",
           "99877899"]
LSB_MAP = [row.replace("9", "4").replace("8", "3").replace("7", "2").replace("6", "1")
           .replace("5", "0").replace("x", "t") for row in MSB_MAP]
UNITS = {"9": 16, "8": 8, "7": 4, "6": 2, "5": 1, "x": 1, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}

# SWITCH ROW
NMOS_TOP = 6.72   # strips of the NMOS row end here, the widest NMOS is 6.72 um
PMOS_TOP = 16.0   # PMOS diffusions hang from here, the widest is 8 um
PMOS_BOTTOM = 8.0
RAIL = {"samp": -0.55, "rst": -1.25, "nplate": 3.3, "vss": 4.6, "nvin": 5.9,
        "pvin": 9.0, "vref": 10.3, "pplate": 11.6}
NTAP_Y, PTAP_Y = 17.4, -1.9


class Cell(Base):
    def capm_pad(self, x, y, outward, landing=False):
        """Two via3 cuts inside the capm edge centred on (x, y), with their met4 run out
        to REACH beyond the edge. outward is the edge's normal. A landing adds two cuts
        at the far end, onto the met3 beyond the capm."""
        dx, dy = outward

        def at(along, across):
            return x + dx * along - dy * across, y + dy * along + dx * across

        self.box(MET4, *at(-0.405, -0.365), *at(REACH, 0.365))
        for along in [-0.24] + ([REACH - 0.165] if landing else []):
            for across in (-0.2, 0.2):
                self.square(VIA3, *at(along, across), 0.2)


# UNIT ARRAY
def unit_origin(block_x, row, column):
    return block_x + column * PITCH, ARRAY_Y + row * PITCH


def dummy(cell, ux, uy, outward):
    """Dummy unit on vss, its capm pad landing on its own met3 beyond the edge."""
    cell.box(CAPM, ux, uy, ux + UNIT, uy + UNIT)
    cell.box(MET3, ux - 0.14, uy - APRON, ux + UNIT + 0.14, uy + UNIT + APRON)
    dx, dy = outward
    cell.capm_pad(ux + UNIT / 2 * (1 + dx), uy + UNIT / 2 * (1 + dy), outward, landing=True)


def channel_y(row):
    """Centre of the channel above the given row."""
    return ARRAY_Y + row * PITCH + UNIT + (PITCH - UNIT) / 2


def draw_block(cell, block_x, group_map, net):
    """One 4 x 8 block with its dummy ring. Returns {group: [strip x]}.

    top meets its units from lines in the column channels, mid from lines in the
    channels above rows 1 and 3, which main draws."""
    strips = {}

    # dummy ring on vss
    # The side columns lie on one met3 strip each. The top and bottom rows are joined
    # by a band outside them, so that no channel line crosses their met3.
    x1 = block_x - 0.14
    x2 = block_x + (COLUMNS - 1) * PITCH + UNIT + 0.14
    for x in (x1, x2 - UNIT - 0.28):
        cell.box(MET3, x, ARRAY_Y - 0.14, x + UNIT + 0.28, RING_TOP + 0.14)
    cell.box(MET3, x1, ARRAY_Y - REACH, x2, ARRAY_Y)
    cell.box(MET3, x1, RING_TOP, x2, RING_TOP + REACH)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1:
                continue
            # side dummies land in channels that hold no mid line
            dummy(cell, *unit_origin(block_x, row, column), (0, 1) if row in (2, 4, ROWS - 1) else (0, -1))

    # interior units
    # Each plate reaches into the row channels above and below, so that the plate
    # strips crossing a channel lie under met3 but for a 0.6 um slit.
    for index, text in enumerate(reversed(group_map)):
        row = index + 1
        for column_index, group in enumerate(text):
            column = column_index + 1
            present = sorted(set(line[column_index] for line in group_map), key=lambda g: "98765x43210t".index(g))
            offset = STRIP_OFFSETS[len(present)][present.index(group)]
            ux, uy = unit_origin(block_x, row, column)
            cell.box(CAPM, ux, uy, ux + UNIT, uy + UNIT)
            cell.box(MET3, ux - 0.14, uy - APRON, ux + UNIT + 0.14, uy + UNIT + APRON)
            strip_x = ux + offset
            cell.via(2, strip_x, uy - 0.4)
            strips.setdefault(group, set()).add((strip_x, uy - 0.4))
            if net == "top":
                cell.capm_pad(ux + UNIT, uy + UNIT / 2, (1, 0))
            elif row % 2:  # rows 1 and 2, 3 and 4 share a mid line
                cell.capm_pad(ux + UNIT / 2, uy + UNIT, (0, 1))
            else:
                cell.capm_pad(ux + UNIT / 2, uy, (0, -1))

    # top lines
    # A line runs in every column channel, the outer ones included, from below the
    # first interior row to the bar, so that every unit has the same met4 either side.
    # Under each lies a vss line on met2, which keeps its field off the plate strips
    # where they cross the row channels.
    if net == "top":
        for gap in range(1, COLUMNS):
            x = gap_x(block_x, gap)
            cell.box(MET4, x - LINE / 2, LINE_BOTTOM, x + LINE / 2, BAR_Y)
            low, high = ARRAY_Y - REACH / 2, RING_TOP + REACH / 2
            cell.box(MET2, x - 0.5, low, x + 0.5, high)
            cell.via(2, x, low)
            cell.via(2, x, high)
    return {group: sorted(points) for group, points in strips.items()}


def gap_x(block_x, gap):
    """Centre of the channel between columns gap - 1 and gap."""
    return block_x + (gap - 1) * PITCH + UNIT + (PITCH - UNIT) / 2


def draw_buses(cell, strips, order, risers):
    """Met1 buses under a block, met2 strips down to them, met3 risers up to them."""
    for group, bus_y in zip(order, BUS_Y):
        xs = [x for x, _ in strips.get(group, [])] + [risers[group]]
        cell.box(MET1, min(xs) - 0.2, bus_y - 0.2, max(xs) + 0.2, bus_y + 0.2)
        for x, tab_y in strips.get(group, []):
            cell.box(MET2, x - 0.25, bus_y - 0.2, x + 0.25, tab_y + 0.185)
            cell.square(VIA1, x, bus_y, 0.15)
        if group != "t":
            cell.label(MET1, f"plate{group}", min(xs), bus_y)
        riser = risers[group]
        cell.square(VIA1, riser, bus_y, 0.15)
        cell.box(MET2, riser - 0.2, bus_y - 0.2, riser + 0.2, bus_y + 0.2)
        cell.square(VIA2, riser, bus_y, 0.2)
        cell.box(MET3, riser - 0.25, bus_y - 0.25, riser + 0.25, bus_y + 0.25)


# SWITCHES
def draw_msb_slice(cell, x, units, plate_x, names):
    """Input gate and plate driver of one MSB group. Returns its rail taps."""
    width = snap(units * 0.42)
    tgn = cell.mos(x, 0.0, width, 0.5, True, NMOS_TOP)
    cell.box(LVTN, x - 0.18, -0.18, x + 1.12 + 0.18, width + 0.18)
    pd = cell.mos(x + 1.82, 0.0, width, 0.15, True, NMOS_TOP)
    tgp = cell.mos(x, PMOS_TOP, width, 0.35, False, PMOS_BOTTOM)
    pu = cell.mos(x + 1.3, PMOS_TOP, snap(units * 0.5), 0.35, False, PMOS_BOTTOM)
    cell.via(1, tgn[1], RAIL["samp"])
    cell.label(MET1, names["ng"], pd[1], pd[3])
    cell.label(MET1, names["sampb"], tgp[1], tgp[3])
    cell.label(MET1, names["pg"], pu[1], pu[3])
    plate_stubs(cell, [tgn[2], pd[0]], [tgp[2], pu[0]], plate_x)
    return {"nvin": [tgn[0]], "vss": [pd[2]], "pvin": [tgp[0]], "vref": [pu[2]]}


def draw_lsb_slice(cell, x, units, plate_x, names):
    width = snap(units * 0.42)
    pd = cell.mos(x + 1.82, 0.0, width, 0.15, True, NMOS_TOP)
    pu = cell.mos(x + 1.3, PMOS_TOP, snap(units * 0.5), 0.35, False, PMOS_BOTTOM)
    cell.label(MET1, names["ng"], pd[1], pd[3])
    cell.label(MET1, names["pg"], pu[1], pu[3])
    plate_stubs(cell, [pd[0]], [pu[0]], plate_x)
    return {"vss": [pd[2]], "vref": [pu[2]]}


def plate_stubs(cell, nmos_drains, pmos_drains, plate_x):
    for rail, drains in (("nplate", nmos_drains), ("pplate", pmos_drains)):
        y = RAIL[rail]
        for drain in drains:
            cell.via(1, drain, y)
        xs = drains + [plate_x]
        cell.box(MET2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        cell.via(2, plate_x, y)
    cell.box(MET3, plate_x - 0.25, RAIL["nplate"] - 0.25, plate_x + 0.25, BUS_Y[0])


def draw_top_reset(cell, spine_x):
    """NMOS reset in the switch row whose drain strip lies under the top spine."""
    origin = spine_x - (0.31 + 0.15 + 0.31 - 0.145)
    source, gate, drain, pad_y = cell.mos(origin, 0.0, 1.0, 0.15, True, NMOS_TOP)
    cell.box(MET1, gate - 0.16, RAIL["rst"] - 0.145, gate + 0.16, pad_y)
    cell.via(1, gate, RAIL["rst"])
    cell.via(1, drain, 1.5)
    cell.via(2, drain, 1.5)
    cell.via(3, drain, 1.5)
    cell.box(MET3, drain - 0.25, 1.25, drain + 0.25, 1.75)
    return source


def draw_mid_reset(cell, spine_x, frame_x, edge):
    """NMOS reset beside the LSB ring, so that mid never leaves the array on a
    long strip. Its source joins the ring's met3 in the channel below the first
    interior row, and its gate is fed up from the rst rail on met2."""
    x = spine_x + 1.0
    source, gate, drain, pad_y = cell.mos(x, edge, 0.42, 0.15, True, edge + 3.2)
    cell.box(NSDM, x - 0.125, edge - 0.125, x + 0.895, edge + 0.545)
    cell.via(1, drain, edge + 2.8)
    cell.via(2, drain, edge + 2.8)
    cell.via(3, drain, edge + 2.8)
    cell.box(MET3, drain - 0.25, edge + 2.55, drain + 0.25, edge + 3.05)

    # substrate tap beside the source
    cell.box(TAP, x - 1.3, edge, x - 0.9, edge + 0.42)
    cell.box(PSDM, x - 1.425, edge - 0.125, x - 0.775, edge + 0.545)
    cell.contact_column(x - 1.1, edge, edge + 0.42)
    cell.box(MET1, x - 1.23, edge, x - 0.97, edge + 2.2)
    cell.box(MET1, x - 1.23, edge + 1.94, source + 0.13, edge + 2.2)
    cell.box(MET4, spine_x - 0.5, edge + 2.8 - 0.25, drain + 0.165, edge + 2.8 + 0.25)
    channel = edge + 1.1
    cell.via(1, source, channel)
    cell.via(2, source, channel)
    cell.box(MET3, frame_x - 0.5, channel - 0.25, source + 0.165, channel + 0.25)
    cell.via(1, gate, pad_y)
    cell.box(MET2, gate - 0.15, RAIL["rst"] - 0.2, gate + 0.15, pad_y + 0.13)
    return gate


def draw_taps(cell, x1, x2):
    # substrate tap along the bottom, joined to the vss rail at the right end
    cell.tap(x1, x2, PTAP_Y, well=False)
    cell.box(MET1, x2 - 1.2, PTAP_Y - 0.13, x2 - 0.34, PTAP_Y + 0.13)
    cell.box(MET1, x2 - 0.6, PTAP_Y - 0.13, x2 - 0.34, RAIL["vss"] + 0.1)
    cell.via(1, x2 - 0.47, RAIL["vss"])

    # well tap along the top of the PMOS row, joined to the vref rail at the left end
    cell.tap(x1, x2, NTAP_Y, well=True)
    cell.box(MET1, x1 + 0.34, RAIL["vref"] - 0.1, x1 + 0.6, NTAP_Y + 0.13)
    cell.via(1, x1 + 0.47, RAIL["vref"])


def rail(cell, name, points, x1, x2):
    y = RAIL[name]
    cell.box(MET2, x1, y - 0.2, x2, y + 0.2)
    for x in points:
        cell.via(1, x, y)


# BRIDGE
def bridge_size():
    text = (ROOT / "spice" / "cdac.spice").read_text()
    found = re.search(r"^xcb\s+mid\s+top\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M)
    if not found:
        raise SystemExit("cdac.py: no bridge (xcb mid top ... w= l=) in spice/cdac.spice")
    return float(found.group(1)), float(found.group(2))


def draw_bridge(cell):
    """Bridge MIM in a place of its own between the rings, capm on mid and met3 on top.

    A column of dummies lies on its left, the LSB ring on its right, and a dummy
    above and below. The column keeps the left mid line 14 um from the last top
    line, beyond the extractor's 8 um halo, so that no line-to-line coupling joins
    Cb. Returns the x of top's via stack on the bar and of the two mid lines."""
    width, length = bridge_size()
    ux, uy = unit_origin(0.0, BRIDGE_ROW, BRIDGE_COLUMN)
    x, y = snap(ux + (UNIT - width) / 2), snap(uy + (UNIT - length) / 2)
    cell.box(CAPM, x, y, x + width, y + length)
    cell.box(MET3, x - 0.14, y - APRON, x + width + 0.14, y + length + APRON)
    cell.capm_pad(x + width, snap(y + length / 2), (1, 0))

    # top: via2 on the upper apron, met2 under the dummy above, up to the bar
    riser = ux + UNIT / 2
    cell.via(2, riser, y + length + 0.4)
    cell.box(MET2, riser - 0.25, y + length + 0.4, riser + 0.25, BAR_Y)
    cell.via(2, riser, BAR_Y)
    cell.via(3, riser, BAR_Y)
    cell.box(MET3, riser - 0.25, BAR_Y - 0.25, riser + 0.25, BAR_Y + 0.25)

    # dummies, on one met3 frame with the MSB ring
    low = uy - PITCH
    column_x = ux - PITCH
    cell.box(MET3, column_x - PITCH + UNIT, low - REACH, column_x + UNIT + 0.14, RING_TOP)
    cell.box(MET3, column_x - PITCH + UNIT, RING_TOP, ux + PITCH, RING_TOP + REACH)
    cell.box(MET3, column_x + UNIT, low - REACH, ux + UNIT + 0.14, low)
    for row in range(BRIDGE_ROW - 1, ROWS):
        dummy(cell, column_x, ARRAY_Y + row * PITCH, (0, 1) if row == ROWS - 1 else (0, -1))
    dummy(cell, ux, uy + PITCH, (0, 1))
    dummy(cell, ux, low, (0, -1))

    # mid lines either side, as far from the capm as a unit's, down to the lower LSB line
    left, right = x - REACH - LINE / 2, x + width + REACH + LINE / 2
    for line_x in (left, right):
        cell.box(MET4, line_x - LINE / 2, channel_y(1) - LINE / 2, line_x + LINE / 2, RING_TOP)
    return riser, left, right


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "cdac")

    # BLOCKS
    msb = draw_block(cell, 0.0, MSB_MAP, "top")
    lsb = draw_block(cell, LSB_X, LSB_MAP, "mid")
    top_riser, bridge_left, bridge_right = draw_bridge(cell)

    # TOP BAR AND SPINE
    top_spine = -1.3
    cell.box(MET4, top_spine - LINE / 2, BAR_Y - LINE / 2, top_riser + LINE / 2, BAR_Y + LINE / 2)
    cell.box(MET4, top_spine - 0.5, PTAP_Y + 3.0, top_spine + 0.5, BAR_Y + LINE / 2)
    cell.label(MET4, "top", top_spine, BAR_Y)

    # MID LINES AND SPINE
    # The lower line runs on from the bridge's lines to the reset, the upper one
    # from the bridge's right line to the last channel of the block.
    mid_spine = LSB_X + (COLUMNS - 1) * PITCH + UNIT + 1.3
    ring_bottom = ARRAY_Y + UNIT
    for row, start, end in ((1, bridge_left, mid_spine), (3, bridge_right, gap_x(LSB_X, COLUMNS - 1))):
        y = channel_y(row)
        cell.box(MET4, start - LINE / 2, y - LINE / 2, end + LINE / 2, y + LINE / 2)
    cell.box(MET4, mid_spine - 0.5, ring_bottom + 2.3, mid_spine + 0.5, channel_y(1) + LINE / 2)
    cell.label(MET4, "mid", mid_spine, channel_y(1))

    # SWITCH SLICES, EACH UNDER A CHANNEL
    taps = {}
    msb_order = ["9", "8", "7", "6", "5", "x"]
    lsb_order = ["4", "3", "2", "1", "0", "t"]
    msb_risers = {group: gap_x(0.0, k + 1) for k, group in enumerate(msb_order)}
    lsb_risers = {group: gap_x(LSB_X, k + 1) for k, group in enumerate(lsb_order[:-1])}
    msb_frame_drop = gap_x(0.0, 7)
    lsb_frame_drop = gap_x(LSB_X, 6)
    lsb_risers["t"] = lsb_frame_drop
    for group in msb_order:
        names = {"ng": f"ng{group}", "pg": f"pg{group}", "sampb": f"sampb{group}"}
        found = draw_msb_slice(cell, msb_risers[group] - 1.3, UNITS[group], msb_risers[group], names)
        for key, points in found.items():
            taps.setdefault(key, []).extend(points)
    for group in lsb_order[:-1]:
        names = {"ng": f"ng{group}", "pg": f"pg{group}"}
        found = draw_lsb_slice(cell, lsb_risers[group] - 1.3, UNITS[group], lsb_risers[group], names)
        for key, points in found.items():
            taps.setdefault(key, []).extend(points)

    # BUSES
    draw_buses(cell, msb, msb_order, msb_risers)
    draw_buses(cell, lsb, lsb_order, lsb_risers)

    # FRAMES TO VSS
    for drop in (msb_frame_drop, lsb_frame_drop):
        cell.box(MET3, drop - 0.25, RAIL["vss"] - 0.25, drop + 0.25, ARRAY_Y)
        cell.via(2, drop, RAIL["vss"])

    # RESETS
    vcm_x = draw_top_reset(cell, top_spine)
    cell.label(MET1, "vcm", vcm_x, 0.3)
    frame_right = LSB_X + (COLUMNS - 1) * PITCH + UNIT + 0.14
    mid_gate = draw_mid_reset(cell, mid_spine, frame_right, ring_bottom)

    # RAILS
    first = msb_risers["9"] - 1.6
    msb_last = msb_risers["x"] + 1.6
    row_end = lsb_frame_drop + 1.2
    rail(cell, "samp", [], first, msb_last)
    rail(cell, "rst", [], top_spine - 1.0, mid_gate + 0.15)
    rail(cell, "nvin", taps["nvin"], first, msb_last)
    rail(cell, "pvin", taps["pvin"], first, msb_last)
    cell.box(MET2, first, RAIL["nvin"] - 0.2, first + 0.4, RAIL["pvin"] + 0.2)
    rail(cell, "vss", taps["vss"], first, row_end)
    rail(cell, "vref", taps["vref"], first - 0.8, row_end)
    for name, y in (("samp", RAIL["samp"]), ("rst", RAIL["rst"]), ("vin", RAIL["nvin"]),
                    ("vss", RAIL["vss"]), ("vref", RAIL["vref"])):
        cell.label(MET2, name, first + 0.2, y)

    # WELL, IMPLANTS AND TAPS
    cell.box(NWELL, first - 0.9, PMOS_BOTTOM - 0.7, row_end + 0.3, NTAP_Y + 0.5)
    cell.box(LVTN, first - 0.2, PMOS_BOTTOM - 0.18, msb_last + 0.2, PMOS_TOP + 0.18)
    cell.box(LVTN, lsb_risers["4"] - 1.6, PMOS_BOTTOM - 0.18, lsb_risers["0"] + 1.6, PMOS_TOP + 0.18)
    cell.box(PSDM, first - 0.2, PMOS_BOTTOM - 0.125, row_end - 0.4, PMOS_TOP + 0.125)
    cell.box(NSDM, top_spine - 1.2, -0.125, row_end - 0.4, NMOS_TOP + 0.125)
    draw_taps(cell, first - 0.7, row_end)

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1])
