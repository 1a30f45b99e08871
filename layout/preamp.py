import sys
from pathlib import Path

import klayout.db as db

from devices import (END, GAP, HEAD, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NWELL, PAD_PITCH, PAD_RISE,
                     POLY, PSDM, Cell as Base, Row, size, snap, spice_devices)

USAGE = "usage: python3 layout/preamp.py build/preamp.gds"

# FLOORPLAN
# The cell is drawn about the middle of the pair (y = 0). Every part but the
# pair itself has a mirror image across that line with outn and outp, inp and
# inn and the two loads swapped, so that both outputs see the same neighbours.
TAP_GAP = 0.4        # diffusion to n-well tap, keeps the PSDM and NSDM apart
PAD_CLEAR = 1.5      # diffusion edge to the tap beyond its two rows of gate contacts
BUS = 0.3            # met2 buses over the rows
SPLIT = 1.6          # output buses either side of the tail bus
WELL_MARGIN = 0.3
SUBSTRATE_GAP = 0.3  # n-well to substrate tap
RES_PITCH = 1.0      # poly resistor segments, 0.5 apart (poly.9)
RES_CLEAR = 0.52     # substrate tap to resistor poly (poly.9)
RES_LEFT = 1.07      # left end of the resistor poly, the left shield 0.2 from the edge
LEAD = 0.3           # met2 leads of inp, inn and pbias to the left edge
LINE = 0.33          # met3 lines from one resistor half to the other
LINE_PITCH = 0.65
JUMPER_INSET = 0.8   # jumpers between the right heads of one half

# Resistor segments from the bottom edge to the top, half of them on each
# side of the transistor rows, with a dummy at each end. Read from the middle
# outwards the halves are ABBA and BAAB, so the two loads share their centroid
# and the mirror image of the array is the array with A and B swapped.
LOAD_ORDER = "DBAABABBAD"


class Cell(Base):
    def gate_row(self, x, y, width, length, gates, pads, apart=(), windows=None):
        """Fingers over one diffusion as Base.fingers draws them, with the gate
        contacts of each net at the places pads lists, each a side (1 above the
        diffusion, -1 below) and a level (0 nearest). Gates of one net are joined
        on met1 in every level, but for the nets in apart. windows gives the
        columns, by index, that reach met1 only at one height. Returns a Row."""
        columns, gate_x, right = self.diffusion(x, y, width, length, len(gates))
        top = y + width
        windows = windows or {}
        for k, column in enumerate(columns):
            if k in windows:
                self.window_column(column, y, top, windows[k])
            else:
                self.contact_column(column, y, top)
        found = {}
        for gx, net in zip(gate_x, gates):
            levels = [pad_level(y, top, side, level) for side, level in pads[net]]
            low, high = min(levels + [y - 0.13]), max(levels + [top + 0.13])
            self.box(POLY, gx - length / 2, low, gx + length / 2, high)
            for pad_y in levels:
                self.gate_contact(gx, pad_y)
                found.setdefault(net, []).append((gx, pad_y))
        for net, points in found.items():
            if net in apart:
                continue
            for pad_y in set(py for _, py in points):
                xs = [px for px, py in points if py == pad_y]
                self.box(MET1, min(xs) - 0.16, pad_y - 0.145, max(xs) + 0.16, pad_y + 0.145)
        return Row(columns, gate_x, y, top, right, found)

    def window_column(self, x, y1, y2, at):
        """A source or drain column on li from y1 to y2, with mcons and met1 only
        in a short window centred on at."""
        count = max(1, int((y2 - y1 - 0.12 + 0.17) // 0.34))
        start = (y1 + y2) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(LICON, x, start + k * 0.34, 0.17)
        low, high = start - 0.165, start + (count - 1) * 0.34 + 0.165
        self.box(LI, x - 0.085, low, x + 0.085, high)
        at = min(max(at, low + 0.445), high - 0.445)
        for k in (-1, 0, 1):
            self.square(MCON, x, at + k * 0.36, 0.17)
        self.box(MET1, x - 0.13, at - 0.505, x + 0.13, at + 0.505)

    def strap(self, xs, y, layer=MET2, half=BUS / 2):
        """A bus over contact columns, with a via1 onto each of xs."""
        self.box(layer, min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)
        for x in xs:
            self.via(1, x, y, upright=True)


def pad_level(y, top, side, level):
    if side > 0:
        return top + PAD_RISE + level * PAD_PITCH
    return y - PAD_RISE - level * PAD_PITCH


def sizes(devices):
    """Finger widths and lengths of the pair and the tail, and the load size."""
    pair = [size(devices, name, "w", "l", "nf") for name in ("xm1", "xm2")]
    if pair[0] != pair[1]:
        raise SystemExit("preamp.py: xm1 and xm2 differ in w, l or nf")
    pair_w, pair_l, pair_nf = pair[0]
    if pair_nf % 4:
        raise SystemExit(f"preamp.py: the pair's nf must be a multiple of 4 for its ABBA units, not {pair_nf:g}")
    tail_w, tail_l, tail_nf = size(devices, "xtail", "w", "l", "nf")
    if tail_nf % 2:
        raise SystemExit(f"preamp.py: the tail's nf must be even for its two rows, not {tail_nf:g}")
    loads = [size(devices, name, "w", "l") for name in ("xr1", "xr2")]
    if loads[0] != loads[1]:
        raise SystemExit("preamp.py: xr1 and xr2 differ in w or l")
    return {"pair": (snap(pair_w / pair_nf), pair_l, int(pair_nf)),
            "tail": (snap(tail_w / tail_nf), tail_l, int(tail_nf)),
            "load": (loads[0][0], snap(loads[0][1] / 4))}



def chains():
    """The four segments of each load in series order, as indices into
    LOAD_ORDER. A load starts at its segment nearest the rows, crosses to the
    other half, takes the two there and comes back for its second segment."""
    half = len(LOAD_ORDER) // 2
    found = {}
    for letter in "AB":
        places = [k for k, kind in enumerate(LOAD_ORDER) if kind == letter]
        inner = min(places, key=lambda k: abs(k - half + 0.5))
        own = sorted((k for k in places if (k < half) == (inner < half)), key=lambda k: abs(k - half + 0.5))
        other = sorted((k for k in places if (k < half) != (inner < half)), key=lambda k: abs(k - half + 0.5))
        if len(own) != 2 or len(other) != 2 or abs(other[0] - other[1]) != 1:
            raise SystemExit(f"preamp.py: load order {LOAD_ORDER} does not give {letter} two adjacent segments a half")
        found[letter] = [own[0], other[0], other[1], own[1]]
    return found


def main(path):
    devices = spice_devices("preamp")
    found = sizes(devices)
    pair_width, pair_length, pair_nf = found["pair"]
    tail_width, tail_length, tail_nf = found["tail"]
    load_width, segment = found["load"]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "preamp")

    # ROW ORDER
    # Units of two fingers share a drain, in the order ABBA ... ABBA BAAB, with
    # a shorted dummy finger at each end on the tail. The last group is turned
    # so that an A unit ends the row on one side and a B unit on the other,
    # which gives inp and inn the same coupling to the dummy gates.
    units = "ABBA" * (pair_nf // 4 - 1) + "BAAB"
    pair_gates = ["tail"] + [{"A": "inp", "B": "inn"}[unit] for unit in units for _ in range(2)] + ["tail"]
    tail_per_row = tail_nf // 2
    tail_gates = ["vdda"] + ["pbias"] * tail_per_row + ["tail"]

    # VERTICAL PLACES
    # Distances from the middle of the pair, the same above and below.
    pair_y = -pair_width / 2
    pair_top = pair_width / 2
    well_tap = pair_top + PAD_CLEAR
    tail_inner = well_tap + 0.22 + TAP_GAP
    tail_outer = tail_inner + tail_width
    pbias_y = tail_outer + PAD_RISE
    well_edge = tail_outer + 0.18 + WELL_MARGIN
    inner_tap = well_edge + SUBSTRATE_GAP + 0.22
    first_segment = inner_tap + 0.22 + RES_CLEAR
    half = len(LOAD_ORDER) // 2
    outer_tap = first_segment + (half - 1) * RES_PITCH + load_width + RES_CLEAR + 0.22

    # HORIZONTAL PLACES
    # Left of the rows run the four met3 lines that join the resistor halves,
    # the pbias line in their middle between the A and the B lines, and a vss
    # shield on either side, so that each A line has the neighbours of its B line.
    # The bundle is centred on the left heads and the rows stand as far right
    # as the output risers allow, which keeps the output buses short.
    head_x = RES_LEFT + HEAD / 2 + 0.04
    lines_x = [head_x + (k - 3) * LINE_PITCH for k in range(7)]
    shields_x = [lines_x[0], lines_x[-1]]
    pbias_x = lines_x[3]
    res_right = RES_LEFT + 2 * HEAD + segment
    riser_x = res_right - HEAD / 2 - 0.04
    tail_span = 2 * END + len(tail_gates) * tail_length + (len(tail_gates) - 1) * GAP
    pair_span = 2 * END + len(pair_gates) * pair_length + (len(pair_gates) - 1) * GAP
    block_right = riser_x - 0.9
    tail_x = snap(block_right - tail_span - max(0.0, pair_span - tail_span) / 2)
    pair_x = snap(block_right - pair_span - max(0.0, tail_span - pair_span) / 2)
    if min(tail_x, pair_x) < lines_x[-1] + 0.5:
        raise SystemExit(f"preamp.py: {segment:g} um load segments are shorter than the transistor rows")
    tap_left, tap_right = min(tail_x, pair_x) - 0.8, block_right + 0.3
    spine_x = res_right + 0.35
    right_edge = spine_x + 0.35

    # INPUT PAIR
    # Only the buses reach down to the source and drain columns on met1, which
    # keeps most of the met1 beside the drains away from the outputs.
    centre = 0.0
    split = min(SPLIT, pair_width / 2 - 0.6)
    if split < BUS + 0.15:
        raise SystemExit(f"preamp.py: {pair_width:g} um fingers of the pair are too narrow for its three buses")
    outn_y, outp_y = centre + split, centre - split
    windows = {k: centre for k in range(1, len(pair_gates), 2)}
    for k, unit in enumerate(units):
        windows[2 + 2 * k] = outn_y if unit == "A" else outp_y
    pair = cell.gate_row(pair_x, pair_y, pair_width, pair_length, pair_gates,
                         {"inp": [(1, 0)], "inn": [(-1, 0)], "tail": [(1, 1), (-1, 1)]}, apart={"tail"},
                         windows=windows)
    columns = pair.columns
    drains = {"A": [], "B": []}
    for k, unit in enumerate(units):
        drains[unit].append(columns[2 + 2 * k])
    sources = columns[1::2]
    cell.strap(sources + [columns[0], columns[-1]], centre)

    # dummy outer columns up and down to their gate contacts
    for column, gate in ((columns[0], pair.gate_x[0]), (columns[-1], pair.gate_x[-1])):
        high, low = pad_level(pair_y, pair_top, 1, 1), pad_level(pair_y, pair_top, -1, 1)
        cell.box(MET1, column - 0.13, low - 0.145, column + 0.13, high + 0.145)
        for pad_y in (high, low):
            cell.box(MET1, min(column, gate) - 0.13, pad_y - 0.145, max(column, gate) + 0.13, pad_y + 0.145)

    # gate bars, both over the same span
    first_gate, last_gate = pair.gate_x[1], pair.gate_x[-2]
    bars = {"inp": pad_level(pair_y, pair_top, 1, 0), "inn": pad_level(pair_y, pair_top, -1, 0)}
    for net, bar_y in bars.items():
        cell.box(MET1, first_gate - 0.16, bar_y - 0.145, last_gate + 0.16, bar_y + 0.145)
        cell.via(1, first_gate, bar_y)
        cell.box(MET2, 0.0, bar_y - LEAD / 2, first_gate + 0.16, bar_y + LEAD / 2)
        cell.label(MET2, net, 0.15, bar_y)

    # TAIL ROWS
    # One row above the pair and one below, each with its gate contacts on the
    # side away from the pair.
    rows = []
    for side in (1, -1):
        row_y = tail_inner if side > 0 else -tail_outer
        pads = {net: [(side, 0)] for net in tail_gates}
        rows.append(cell.gate_row(tail_x, row_y, tail_width, tail_length, tail_gates, pads))
    tail_columns = rows[0].columns
    tail_sources = [tail_columns[0]] + tail_columns[1:-1:2]
    tail_drains = tail_columns[2:-1:2] + [tail_columns[-1]]
    for row, side in zip(rows, (1, -1)):
        inner_edge, outer_edge = (row.bottom, row.top) if side > 0 else (row.top, row.bottom)
        for column in tail_sources:
            cell.box(MET1, column - 0.13, side * well_tap, column + 0.13, inner_edge)
        for column, gate in ((tail_columns[0], row.gate_x[0]), (tail_columns[-1], row.gate_x[-1])):
            cell.box(MET1, column - 0.13, outer_edge, column + 0.13, side * pbias_y)
            cell.box(MET1, min(column, gate) - 0.13, side * pbias_y - 0.145, max(column, gate) + 0.13,
                     side * pbias_y + 0.145)
        cell.strap(tail_drains, (row.bottom + row.top) / 2)
        cell.via(1, row.gate_x[1], side * pbias_y)
        cell.box(MET2, 0.0, side * pbias_y - LEAD / 2, row.gate_x[1] + 0.16, side * pbias_y + LEAD / 2)
        cell.via(2, pbias_x, side * pbias_y)

    # pbias line, its lead to the left edge on the middle line
    # The lead and both stubs run across the whole bundle, so that every line
    # crosses each of them once.
    cell.box(MET3, pbias_x - LINE / 2, -pbias_y - 0.165, pbias_x + LINE / 2, pbias_y + 0.165)
    cell.via(2, pbias_x, centre)
    cell.box(MET2, 0.0, centre - LEAD / 2, shields_x[-1] + 0.3, centre + LEAD / 2)
    cell.label(MET2, "pbias", 0.15, centre)

    # tail straps on met3, at every source between two units of one device
    # The ends of the row count as such sources, which puts as many A drains as
    # B drains beside the straps.
    strap_x = columns[1::4]
    row_centres = [(row.bottom + row.top) / 2 for row in rows]
    for y in row_centres:
        cell.box(MET2, min(strap_x) - 0.2, y - BUS / 2, max(strap_x) + 0.2, y + BUS / 2)
    for x in strap_x:
        for y in [centre] + row_centres:
            cell.via(2, x, y)
        cell.box(MET3, x - 0.165, min(row_centres) - 0.165, x + 0.165, max(row_centres) + 0.165)

    # WELL AND TAPS
    for side in (1, -1):
        cell.tap(tap_left, tap_right, side * well_tap, True)
        cell.box(MET1, 0.0, side * well_tap - 0.13, tap_left + 0.2, side * well_tap + 0.13)
    cell.box(MET1, tap_left + 0.1, -well_tap - 0.13, tap_left + 0.6, well_tap + 0.13)
    cell.label(MET1, "vdda", 0.15, well_tap)
    cell.box(NWELL, tap_left - 0.48, -well_edge, tap_right + 0.48, well_edge)
    cell.implant(PSDM, pair_x, pair_y, pair.right, pair_top, 0.125)
    cell.implant(LVTN, pair_x, pair_y, pair.right, pair_top, 0.18)
    for row in rows:
        cell.implant(PSDM, tail_x, row.bottom, row.right, row.top, 0.125)
        cell.implant(LVTN, tail_x, row.bottom, row.right, row.top, 0.18)

    # LOADS
    heads = []
    for index in range(len(LOAD_ORDER)):
        if index < half:
            low = -(first_segment + (half - 1 - index) * RES_PITCH) - load_width
        else:
            low = first_segment + (index - half) * RES_PITCH
        heads.append(cell.resistor_across(RES_LEFT, low, load_width, segment))

    # one PSDM over each half and its two taps, as the segments are closer than its spacing
    for side in (1, -1):
        cell.box(PSDM, RES_LEFT - 0.275, side * inner_tap, res_right + 0.325, side * outer_tap)

    # substrate taps either side of each half, joined by a vss spine on the right
    for y in (-outer_tap, -inner_tap, inner_tap, outer_tap):
        cell.tap(RES_LEFT - 0.15, res_right + 0.2, y, False)
        cell.box(MET1, 0.0, y - 0.13, spine_x + 0.15, y + 0.13)
        for x in shields_x:
            cell.via(1, x, y)
            cell.via(2, x, y)
    cell.box(MET1, spine_x - 0.15, -outer_tap - 0.13, spine_x + 0.15, outer_tap + 0.13)
    for x in shields_x:
        cell.box(MET3, x - LINE / 2, -outer_tap - 0.165, x + LINE / 2, outer_tap + 0.165)
    cell.label(MET1, "vss", 0.4, outer_tap)

    # series chains
    # Both jumpers that cross the rows leave from the left heads, on met3 lines
    # ordered vss A A pbias B B vss from the left edge, the later crossing of
    # each load outside the earlier one. The middle jumper joins two neighbours
    # on the right.
    loads = chains()
    lines = {("A", 2): lines_x[1], ("A", 0): lines_x[2], ("B", 0): lines_x[4], ("B", 2): lines_x[5]}
    for letter, chain in loads.items():
        for step, (first, second) in enumerate(zip(chain, chain[1:])):
            if step == 1:
                x = res_right - JUMPER_INSET
                low, high = sorted((heads[first][1][1], heads[second][1][1]))
                cell.box(MET1, x - 0.125, low, x + 0.125, high)
                continue
            x = lines[letter, step]
            ys = [heads[first][0][1], heads[second][0][1]]
            for y in ys:
                cell.box(MET1, lines_x[1] - 0.16, y - 0.125, lines_x[-2] + 0.16, y + 0.125)
                cell.via(1, x, y)
                cell.via(2, x, y)
            cell.box(MET3, x - LINE / 2, min(ys) - 0.165, x + LINE / 2, max(ys) + 0.165)

    # vss ends and dummies
    ends = [chain[-1] for chain in loads.values()]
    dummies = [k for k, kind in enumerate(LOAD_ORDER) if kind == "D"]
    for k in ends + dummies:
        y = heads[k][1][1]
        cell.box(MET1, res_right - 0.3, y - 0.125, spine_x, y + 0.125)
    for k in dummies:
        (x, y), _ = heads[k]
        tap_y = outer_tap if y > 0 else -outer_tap
        cell.box(MET1, x - 0.125, min(y, tap_y), x + 0.125, max(y, tap_y))

    # OUTPUTS
    # Each bus runs out of the pair to a riser onto the head of its first
    # segment, and a met3 stub takes it on to the right edge. Both buses start
    # beyond the first column, so that they cross every gate of the row as they
    # cross the last.
    start = columns[1] - 0.15
    for net, bus_y, letter in (("outn", outn_y, "A"), ("outp", outp_y, "B")):
        cell.strap(drains[letter], bus_y)
        head_y = heads[loads[letter][0]][1][1]
        cell.box(MET2, start, bus_y - BUS / 2, riser_x + BUS / 2, bus_y + BUS / 2)
        cell.box(MET2, riser_x - BUS / 2, min(bus_y, head_y) - 0.13, riser_x + BUS / 2, max(bus_y, head_y) + 0.13)
        cell.via(1, riser_x, head_y)
        cell.via(2, riser_x, bus_y)
        cell.box(MET3, riser_x - 0.2, bus_y - 0.2, right_edge, bus_y + 0.2)
        cell.label(MET3, net, right_edge - 0.2, bus_y)

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(USAGE)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1])
