"""Draw the StrongARM latch (cell strongarm) into a GDS file.

Usage: python3 layout/strongarm.py build/strongarm.gds
"""
import sys
from pathlib import Path

import klayout.db as db

from devices import (DIFF, END, LVTN, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, Cell as Base, size, snap,
                     spice_devices)

# ROWS, BOTTOM UP
CLK_Y = -0.75     # clk line under the substrate tap
PTAP_Y = 0.0
N_BOTTOM = 0.75   # every NMOS stands here
RISE = 0.32       # gate contact centre beyond its diffusion edge
TRACK = 0.6       # met2 tracks in the channel between the NMOS and PMOS rows
SPACE = 0.3       # diffusions side by side
TAP_CLEAR = 0.55  # tap strip centre from the diffusions above and below it
BUS_RISE = 0.4    # drain bus above the bottom of the input row
BUS_DROP = 0.45   # tail bus below the top of the input row

# Gate contacts in the channel sit this far to the outer side of the drain strip
# that runs through the channel beside them, so that their met1 clears it. They
# then lie over the source column, whose li can end 0.02 past the diffusion, so
# they stand a little further off.
PAD_SHIFT = 0.45
SHIFTED_RISE = 0.36
SWAP = 0.35       # the output tracks swap between these x either side of the axis
BEND = 0.54       # middle of a crossing from its first track, 0.3 um of met3 from the other crossing

# The two crossings differ only in what lies above and below them, and the values
# below, set on the extraction, even that out. The n-well edge crosses the upper
# crossing, and a clkb stub on met3 faces the lower crossing as the clkb rise on
# the axis faces the upper one.
WELL_RISE = 0.72  # n-well edge above the high track
STUB_DROP = 0.25  # clkb stub top below the mirror image of the rise foot
STUB = 0.6        # clkb stub side
CLKB_STRIP = 0.85  # clkb strips through the channel, clear of the swap
OUTPUT_X = 1.58   # over the r and s inputs of the SR latch below

PAIRS = [("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xr1", "xr2"), ("xr3", "xr4")]


class Cell(Base):
    def transistor(self, left, bottom, width, length):
        """One gate across a diffusion standing on (left, bottom), its poly ending
        0.13 beyond it. Returns the x of the left column, the gate and the right column."""
        right = left + 2 * END + length
        top = bottom + width
        self.box(DIFF, left, bottom, right, top)
        gate = left + END + length / 2
        self.box(POLY, gate - length / 2, bottom - 0.13, gate + length / 2, top + 0.13)
        columns = (left + 0.145, right - 0.145)
        for column in columns:
            self.contact_column(column, bottom, top)
        return columns[0], gate, columns[1]

    def across(self, centre, bottom, width, length):
        """A transistor turned a quarter: its gate runs along x over a diffusion
        centred on centre and standing on bottom. Returns the y of the bottom
        contact row, the gate and the top contact row."""
        turned = Cell(self.layout, self.layout.unique_cell_name("turned"))
        turned.transistor(0.0, -width / 2, width, length)
        self.cell.insert(db.DCellInstArray(turned.cell.cell_index(), db.DTrans(db.DTrans.R90, centre, bottom)))
        return bottom + 0.145, bottom + END + length / 2, bottom + 2 * END + length - 0.145

    def gate_pad(self, gate, length, edge, pad_x, pad_y):
        """Poly from a gate's diffusion edge to a contact at (pad_x, pad_y)."""
        self.box(POLY, gate - length / 2, edge, gate + length / 2, pad_y)
        if abs(pad_x - gate) > 0.001:
            self.box(POLY, gate, pad_y - 0.17, pad_x, pad_y + 0.17)
        self.gate_contact(pad_x, pad_y)

    def pad_row(self, row):
        """One NPC over each row of gate contacts, which at short gate pitch would
        otherwise stand closer than 0.27 um."""
        for points in row.pads.values():
            xs = [x for x, _ in points]
            y = points[0][1]
            self.box(NPC, min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)

    def column_stack(self, x, y):
        """via1 and via2 from a contact column up to met3."""
        self.via(1, x, y, upright=True)
        self.via(2, x, y)


class Device:
    def __init__(self, devices, instance, fingers=False):
        width, self.length = size(devices, instance, "w", "l")
        _, model, parameters = devices[instance]
        self.count = int(size(devices, instance, "nf")[0]) if fingers else 1
        if not fingers and parameters.get("nf", 1) != 1:
            raise SystemExit(f"strongarm.py: {instance} is drawn as a single finger, the schematic has nf")
        self.width = snap(width / self.count)
        self.lvt = model.endswith("_lvt")
        self.key = (self.width, self.length, self.count, model)


def read_sizes():
    devices = spice_devices("strongarm")
    found = {name: Device(devices, name, fingers=name in ("xm1", "xm2", "xtail"))
             for name in ["xinvp", "xinvn", "xtail"] + [name for pair in PAIRS for name in pair]}
    for left, right in PAIRS:
        if found[left].key != found[right].key:
            raise SystemExit(f"strongarm.py: {left} and {right} differ, the halves are drawn as mirror images")
    if found["xtail"].count % 2:
        raise SystemExit("strongarm.py: xtail needs an even nf to sit on the axis")
    if found["xtail"].lvt != found["xm1"].lvt:
        raise SystemExit("strongarm.py: xtail and the input pair lie under one LVT implant")
    return found


class Levels:
    """Heights of the rows and channel tracks."""

    def __init__(self, sizes):
        self.n_top = N_BOTTOM + max(sizes[name].width for name in ("xm5", "xinvn"))
        self.reset_top = N_BOTTOM + max(sizes[name].width for name in ("xr1", "xr3"))
        inverter_gate = N_BOTTOM + END + sizes["xinvn"].length / 2
        self.clkb = max(self.reset_top + RISE, inverter_gate + 0.45)
        self.low = max(self.n_top + SHIFTED_RISE, self.clkb + 0.5)
        self.middle = self.low + TRACK
        self.high = self.middle + TRACK
        self.upper = self.high + TRACK
        self.top = self.upper + TRACK
        self.p_pad = self.top + TRACK
        self.p_bottom = self.p_pad + SHIFTED_RISE
        self.riser = self.p_bottom + 0.145 - 0.165
        self.stub = 2 * self.high - self.riser - STUB_DROP
        self.well = self.high + WELL_RISE
        self.p_top = self.p_bottom + max(sizes[name].width for name in ("xm3", "xinvp"))
        self.ntap = self.p_top + TAP_CLEAR
        self.in_bottom = self.ntap + TAP_CLEAR
        self.in_top = self.in_bottom + min(sizes["xm1"].width, sizes["xtail"].width)
        self.drain_bus = self.in_bottom + BUS_RISE
        self.tail_bus = self.in_top - BUS_DROP
        if self.tail_bus - self.drain_bus < 0.499:
            raise SystemExit("strongarm.py: input pair fingers too narrow for two buses")
        self.in_pad = self.in_bottom + sizes["xm1"].width + RISE
        self.tail_pad = self.in_bottom + sizes["xtail"].width + RISE
        self.in_roof = self.in_bottom + max(sizes["xm1"].width, sizes["xtail"].width)


def tail_span(sizes):
    tail = sizes["xtail"]
    return 2 * END + tail.count * tail.length + (tail.count - 1) * 0.29


# LEFT HALF
def draw_half(cell, sizes, levels, centre_half):
    """xm1, xm3, xm5, xr1, xr3 and the input row dummy, left of the axis.
    Returns the x of the places the top cell wires to."""
    found = {}
    pair, m3, m5, r1, r3 = (sizes[name] for name in ("xm1", "xm3", "xm5", "xr1", "xr3"))

    # NMOS row, from the inverter outward
    r3_left = -centre_half - (2 * END + r3.length)
    r3_outn, r3_gate, r3_vss = cell.transistor(r3_left, N_BOTTOM, r3.width, r3.length)
    m5_left = r3_left - SPACE - (2 * END + m5.length)
    m5_vss, m5_gate, outn = cell.transistor(m5_left, N_BOTTOM, m5.width, m5.length)
    r1_left = m5_left - SPACE - (2 * END + r1.length)
    r1_vss, r1_gate, r1_x = cell.transistor(r1_left, N_BOTTOM, r1.width, r1.length)
    for column in (r3_vss, m5_vss, r1_vss):
        cell.box(MET1, column - 0.13, PTAP_Y, column + 0.13, N_BOTTOM)
    bridge = N_BOTTOM + 0.15
    cell.box(MET1, outn - 0.13, bridge - 0.15, r3_outn + 0.13, bridge + 0.15)
    for gate, reset in ((r3_gate, r3), (r1_gate, r1)):
        cell.gate_pad(gate, reset.length, N_BOTTOM + reset.width, gate, levels.clkb)
        cell.via(1, gate, levels.clkb)
    found.update(bridge=(outn + r3_outn) / 2, reset_gates=[r1_gate, r3_gate], left=r1_left)

    # PMOS row, the drain over that of xm5
    m3_left = outn + 0.145 - (2 * END + m3.length)
    m3_x, m3_gate, m3_outn = cell.transistor(m3_left, levels.p_bottom, m3.width, m3.length)
    if m3.lvt:
        cell.implant(LVTN, m3_left, levels.p_bottom, m3_outn + 0.145, levels.p_bottom + m3.width, 0.18)

    # gates of xm3 and xm5 on one met1 strip beside the outn strip
    pad_x = outn - PAD_SHIFT
    cell.gate_pad(m5_gate, m5.length, N_BOTTOM + m5.width, pad_x, levels.low)
    cell.gate_pad(m3_gate, m3.length, levels.p_bottom, pad_x, levels.p_pad)
    cell.box(MET1, pad_x - 0.13, levels.low, pad_x + 0.13, levels.p_pad)
    cell.box(MET1, outn - 0.13, N_BOTTOM + m5.width, outn + 0.13, levels.p_bottom)
    found.update(outn=outn, gate=pad_x)

    # input row: the pair's sources alternate with its drains, a dummy at the end
    span = 2 * END + pair.count * pair.length + (pair.count - 1) * 0.29
    pair_right = -tail_span(sizes) / 2 - SPACE
    pair_left = pair_right - span
    row = cell.fingers(pair_left, levels.in_bottom, pair.width, pair.length, ["inp"] * pair.count)
    cell.pad_row(row)
    drains = row.columns[1::2]
    for column in row.columns[0::2]:
        cell.via(1, column, levels.tail_bus, upright=True)
    for column in drains:
        cell.via(1, column, levels.drain_bus, upright=True)
    cell.bus(MET2, drains + [m3_x], levels.drain_bus)
    found.update(tail=row.columns[0], inp=(min(row.gate_x) + max(row.gate_x)) / 2)

    dummy_left = pair_left - SPACE - 2 * END - pair.length
    dummy = cell.fingers(dummy_left, levels.in_bottom, pair.width, pair.length, ["vdda"])
    for column in dummy.columns:
        cell.box(MET1, column - 0.13, levels.ntap, column + 0.13, levels.in_bottom)
    outer = dummy.columns[0]
    gate_x, pad_y = dummy.pads["vdda"][0]
    cell.box(MET1, outer - 0.13, levels.in_bottom + pair.width, outer + 0.13, pad_y + 0.145)
    cell.box(MET1, outer - 0.13, pad_y - 0.145, gate_x, pad_y + 0.145)
    found["edge"] = dummy_left

    # x from the drain bus down to xm3 and on to xr1
    p_middle = levels.p_bottom + m3.width / 2
    n_middle = N_BOTTOM + r1.width / 2
    cell.via(2, m3_x, levels.drain_bus)
    cell.column_stack(m3_x, p_middle)
    cell.box(MET3, m3_x - 0.15, n_middle, m3_x + 0.15, levels.drain_bus)
    cell.box(MET3, r1_x - 0.165, n_middle - 0.165, m3_x + 0.15, n_middle + 0.165)
    cell.column_stack(r1_x, n_middle)
    return found


# CENTRE
def draw_inverter(cell, sizes, levels):
    """Clock inverter turned a quarter, so that it is symmetric about the axis.
    The drains face the channel and are joined by two clkb strips, the gates by two
    clk strips, all outside the place where the outputs swap tracks. Returns the
    half width it takes in the NMOS row."""
    invn, invp = sizes["xinvn"], sizes["xinvp"]
    vss, n_gate, n_drain = cell.across(0.0, N_BOTTOM, invn.width, invn.length)
    p_drain, p_gate, vdda = cell.across(0.0, levels.p_bottom, invp.width, invp.length)
    clear = invn.width / 2 + 0.27 <= CLKB_STRIP
    strip_x = CLKB_STRIP if clear else invn.width / 2 - 0.13
    start = levels.clkb if clear else n_drain
    n_pad = invn.width / 2 + RISE
    p_pad = max(invp.width / 2 + RISE, strip_x + 0.43)
    link = max(n_pad, p_pad)
    if invp.width / 2 < strip_x + 0.13:
        cell.box(MET1, -strip_x - 0.13, p_drain - 0.13, strip_x + 0.13, p_drain + 0.13)
    for side in (1, -1):
        for gate, length, pad in ((n_gate, invn.length, n_pad), (p_gate, invp.length, p_pad)):
            cell.box(POLY, 0.0, gate - length / 2, side * pad, gate + length / 2)
            cell.gate_contact(side * pad, gate)
            if pad < link:
                cell.box(MET1, side * pad, gate - 0.145, side * link, gate + 0.145)
        cell.box(MET1, side * link - 0.13, n_gate - 0.145, side * link + 0.13, p_gate + 0.145)
        cell.via(1, side * n_pad, n_gate)
        cell.box(MET2, side * n_pad - 0.15, CLK_Y, side * n_pad + 0.15, n_gate)

        # clkb strips from the reset line up to the PMOS drain row, or from the
        # end of the NMOS drain row where that reaches too close to them
        strip = side * strip_x
        cell.via(1, strip, levels.clkb, upright=True)
        cell.box(MET1, strip - 0.13, start, strip + 0.13, p_drain)

    cell.box(MET1, -0.3, PTAP_Y, 0.3, vss)
    cell.box(MET1, -0.3, vdda, 0.3, levels.ntap)
    cell.via(1, 0.0, n_drain)
    landing = levels.stub - STUB + 0.165
    cell.box(MET2, -0.16, min(landing - 0.14, n_drain - 0.13), 0.16, levels.clkb)
    cell.via(2, 0.0, landing)
    cell.box(MET3, -STUB / 2, levels.stub - STUB, STUB / 2, levels.stub)
    cell.column_stack(0.0, p_drain)
    return link + 0.255


def draw_tail(cell, sizes, levels):
    tail = sizes["xtail"]
    row = cell.fingers(-tail_span(sizes) / 2, levels.in_bottom, tail.width, tail.length, ["clkb"] * tail.count)
    cell.pad_row(row)
    for k, column in enumerate(row.columns):
        if k % 2:
            cell.box(MET1, column - 0.13, levels.ntap, column + 0.13, levels.in_bottom)
        else:
            cell.via(1, column, levels.tail_bus, upright=True)

    # clkb rises on met3 along the axis from the PMOS of the inverter
    cell.box(MET3, -0.3, levels.riser, 0.3, levels.tail_pad + 0.165)
    cell.via(2, 0.0, levels.tail_pad)
    cell.via(1, 0.0, levels.tail_pad)


def crossing(cell, start, end, outn_above):
    """outn from the left of the axis on track start to the right on track end,
    outp the other way, one on met2 and the other on met3 above it."""
    middle = start + (BEND if end > start else -BEND)
    outn = [(-SWAP, start), (-SWAP, middle), (SWAP, middle), (SWAP, end)]
    outp = [(-x, y) for x, y in outn]
    lower, upper = (outp, outn) if outn_above else (outn, outp)
    for layer, path, half in ((MET2, lower, 0.15), (MET3, upper, 0.165)):
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            cell.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    for x, y in (upper[0], upper[-1]):
        cell.via(2, x, y)


def main(path):
    sizes = read_sizes()
    levels = Levels(sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "strongarm")
    half = Cell(layout, "strongarm_half")

    # CENTRE
    centre_half = draw_inverter(cell, sizes, levels)
    draw_tail(cell, sizes, levels)

    # HALVES
    found = draw_half(half, sizes, levels, centre_half)
    cell.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans()))
    cell.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.M90)))

    # CROSS-COUPLING
    # Each output leaves its drain strip on the low and the top track and reaches
    # the far gate strip on the high one between them. The two branches swap sides
    # in two crossings mirrored about the high track, outp above outn in the lower
    # one and outn above outp in the upper one, so that both outputs have the same
    # met2 and met3 over the same lengths.
    outn, gate = found["outn"], found["gate"]
    for side in (1, -1):
        for y in (levels.low, levels.top):
            cell.via(1, side * outn, y, upright=True)
            cell.bus(MET2, [side * outn, -side * SWAP], y)
        cell.via(1, -side * gate, levels.high, upright=True)
        cell.bus(MET2, [side * SWAP, -side * gate], levels.high)
    crossing(cell, levels.low, levels.high, outn_above=False)
    crossing(cell, levels.top, levels.high, outn_above=True)

    # LINES ACROSS THE CELL
    edge = snap(-found["edge"] + 0.1)
    cell.bus(MET2, [side * x for side in (1, -1) for x in found["reset_gates"]], levels.clkb)
    cell.box(MET2, -edge, CLK_Y - 0.15, edge, CLK_Y + 0.15)
    cell.bus(MET2, [found["tail"], -found["tail"]], levels.tail_bus)

    # OUTPUTS DOWN TO THE BOTTOM EDGE, OVER THE CLK LINE
    bottom = CLK_Y - 0.15
    y = N_BOTTOM + 0.15
    for side, name in ((1, "outn"), (-1, "outp")):
        x, end = side * found["bridge"], -side * OUTPUT_X
        cell.via(1, x, y)
        cell.via(2, x, y)
        cell.box(MET3, min(x, end) - 0.165, y - 0.165, max(x, end) + 0.165, y + 0.165)
        cell.box(MET3, end - 0.165, bottom, end + 0.165, y)
        cell.label(MET3, name, end, bottom + 0.2)

    # TAPS AND RAILS
    for y, well, name in ((PTAP_Y, False, "vss"), (levels.ntap, True, "vdda")):
        cell.tap(-edge, edge, y, well)
        cell.box(MET1, -edge, y - 0.2, edge, y + 0.2)
        cell.label(MET1, name, -edge + 0.3, y)

    # WELL AND IMPLANTS
    n_right = -found["left"]
    p_right = -(found["outn"] - 0.145 - 2 * END - sizes["xm3"].length)
    cell.implant(NSDM, -n_right, N_BOTTOM, n_right, levels.n_top, 0.125)
    cell.implant(PSDM, -p_right, levels.p_bottom, p_right, levels.p_top, 0.125)
    cell.implant(PSDM, found["edge"], levels.in_bottom, -found["edge"], levels.in_roof, 0.125)
    if sizes["xm1"].lvt:
        cell.implant(LVTN, found["edge"], levels.in_bottom, -found["edge"], levels.in_roof, 0.18)
    well_top = max(levels.in_pad, levels.tail_pad) + 0.45
    cell.box(NWELL, -edge - 0.2, levels.well, edge + 0.2, well_top)

    # PORTS
    cell.label(MET1, "inp", found["inp"], levels.in_pad)
    cell.label(MET1, "inn", -found["inp"], levels.in_pad)
    cell.label(MET2, "clk", -edge + 0.3, CLK_Y)

    cell.cell.flatten(True)
    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1])
