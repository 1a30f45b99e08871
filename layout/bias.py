import sys
from pathlib import Path

import klayout.db as db

from devices import (HEAD, LVTN, MET1, MET2, MET3, NPC, NSDM, NWELL, PAD_RISE, PSDM, RPM, Cell as Base, size,
                     snap, spice_devices)

USAGE = "usage: python3 layout/bias.py build/bias.gds"

# VERTICAL PLAN
TAP_TO_NMOS = 0.7          # bottom substrate tap to the NMOS diffusions
PADS_TO_LINK = 1.1         # NMOS gate pads to the lowest line of the bus band
LINE_PITCH = 0.7
LINE_TO_PMOS = 0.6
PMOS_TO_WELL_TAP = 1.3
WELL_TAP_TO_RESISTOR = 1.6
RESISTOR_PITCH = 0.9
RESISTOR_TO_TAP = 1.0
STARTUP_ROWS = 1.0         # between the two start-up PMOS diffusions

# HORIZONTAL PLAN
EDGE = 1.3                 # cell edge to the start-up PMOS
STARTUP_GAP = 1.5          # start-up PMOS to the LVT row
BREAK = 0.27               # diffusion break between xmp1 and xmp2 units
RIGHT_MARGIN = 1.3

SEGMENTS = 4               # series pieces of xrs, a shorted dummy at each side
PAD_TOP = PAD_RISE + 0.145


class Cell(Base):
    def strap(self, row, first, last):
        """met1 over the tops of columns first to last, up to the gate pads' upper edge."""
        self.box(MET1, row.columns[first] - 0.13, row.top, row.columns[last] + 0.13, row.top + PAD_TOP)

    def rise(self, row, column):
        """A column's met1 up to the gate pad row, for a diode."""
        x = row.columns[column]
        self.box(MET1, x - 0.13, row.top, x + 0.13, row.top + PAD_RISE)

    def line(self, layer, x1, x2, y, half=0.15):
        self.box(layer, x1, y - half, x2, y + half)

    def riser(self, layer, x, y1, y2, half=0.13):
        self.box(layer, x - half, y1, x + half, y2)


def finger_width(devices, instance):
    w, nf = size(devices, instance, "w", "nf")
    return w / nf


def main(path):
    devices = spice_devices("bias")

    # SIZES
    pmos_length, = size(devices, "xmp1", "l")
    pmos_width = finger_width(devices, "xmp1")
    if abs(finger_width(devices, "xmp2") - pmos_width) > 1e-6 or size(devices, "xmp2", "l")[0] != pmos_length:
        raise SystemExit("bias.py: xmp1 and xmp2 need equal fingers (w/nf and l) for the common centroid")
    nf1, = size(devices, "xmp1", "nf")
    nf2, = size(devices, "xmp2", "nf")
    if nf1 != 2 or nf2 % 4:
        raise SystemExit("bias.py: the row holds one xmp1 unit of two fingers and xmp2 in a multiple of four fingers")
    side_units = int(nf2) // 4
    mirror = [size(devices, name, "w", "l", "nf") for name in ("xmn1", "xmn2")]
    if mirror[0] != mirror[1] or mirror[0][2] != 1:
        raise SystemExit("bias.py: xmn1 and xmn2 must be equal single fingers")
    nmos_width, nmos_length, _ = mirror[0]
    startup = {name: size(devices, name, "w", "l", "nf") for name in ("xms1", "xms2", "xms3", "xms4")}
    if any(nf != 1 for _, _, nf in startup.values()):
        raise SystemExit("bias.py: the start-up devices are drawn as single fingers")
    resistor_width, resistor_length = size(devices, "xrs", "w", "l")
    segment = snap(resistor_length / SEGMENTS)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "bias")

    # LEVELS
    bottom_tap = 0.4
    nmos_bottom = bottom_tap + TAP_TO_NMOS
    nmos_top = nmos_bottom + nmos_width
    pbias_line = nmos_top + PADS_TO_LINK
    nbias_line = pbias_line + LINE_PITCH
    src_line = nbias_line + LINE_PITCH
    pmos_bottom = src_line + LINE_TO_PMOS
    pmos_top = pmos_bottom + pmos_width
    pad_y = pmos_top + PAD_RISE
    well_tap = pmos_top + PMOS_TO_WELL_TAP
    resistor_bottom = well_tap + WELL_TAP_TO_RESISTOR
    resistor_top = resistor_bottom + (SEGMENTS + 1) * RESISTOR_PITCH + resistor_width
    top_tap = resistor_top + RESISTOR_TO_TAP
    sense_line = pbias_line

    # START-UP PMOS
    # xms4 hangs from the LVT row's top edge and xms1 sits below it, both gates
    # on one met1 line that runs on down to xms2's gate.
    w4, l4, _ = startup["xms4"]
    w1, l1, _ = startup["xms1"]
    ms4 = cell.fingers(EDGE, pmos_top - w4, w4, l4, ["nbias"])
    ms1_top = pmos_top - w4 - STARTUP_ROWS
    ms1 = cell.fingers(EDGE, ms1_top - w1, w1, l1, ["nbias"])
    startup_right = max(ms4.right, ms1.right)
    gate_x = ms4.gate_x[0]
    if abs(ms1.gate_x[0] - gate_x) > 1e-6:
        raise SystemExit("bias.py: xms1 and xms4 need equal l so that their gates line up")
    cell.box(MET1, ms1.columns[1] - 0.13, ms1.top, ms1.columns[1] + 0.13, ms4.bottom)
    cell.box(MET1, ms4.columns[0] - 0.13, ms4.top, ms4.columns[0] + 0.13, well_tap)
    cell.drop(ms1.columns[0], ms1.bottom, sense_line)
    for row in (ms1, ms4):
        cell.implant(PSDM, EDGE, row.bottom, row.right, row.top, 0.125)

    # MATCHED PMOS ROW
    # Units of two fingers share a drain. xmp2's units stand either side of
    # xmp1's, and every diffusion ends in a dummy on that diffusion's own net.
    x = startup_right + STARTUP_GAP
    side_gates = ["src_outer"] + ["pbias"] * (2 * side_units) + ["src_inner"]
    left = cell.fingers(x, pmos_bottom, pmos_width, pmos_length, side_gates)
    unit = cell.fingers(left.right + BREAK, pmos_bottom, pmos_width, pmos_length, ["vdda_left", "pbias", "pbias", "vdda_right"])
    right = cell.fingers(unit.right + BREAK, pmos_bottom, pmos_width, pmos_length, side_gates[::-1])
    last = len(left.columns) - 1
    for row in (left, right):
        cell.strap(row, 0, 1)
        cell.strap(row, last - 1, last)
    cell.strap(unit, 0, 1)
    cell.strap(unit, 3, 4)
    cell.rise(unit, 2)
    for first in (0, 3):
        cell.box(MET1, unit.columns[first] - 0.13, pmos_top + PAD_TOP, unit.columns[first + 1] + 0.13, well_tap)
    cell.implant(PSDM, x, pmos_bottom, right.right, pmos_top, 0.125)
    cell.implant(LVTN, x, pmos_bottom, right.right, pmos_top, 0.18)

    # pbias gate line, out to the right edge
    cell_right = right.right + RIGHT_MARGIN
    pbias_gates = [gx for row in (left, unit, right) for gx, _ in row.pads["pbias"]]
    for gx in pbias_gates:
        cell.via(1, gx, pad_y)
    cell.line(MET2, min(pbias_gates) - 0.2, cell_right, pad_y)

    # source and drain lines
    src_columns, nbias_columns = [], []
    for row in (left, right):
        for k, column in enumerate(row.columns):
            (nbias_columns if k % 2 == 0 and 0 < k < last else src_columns).append(column)
    for column in src_columns:
        cell.drop(column, pmos_bottom, src_line)
    for column in nbias_columns:
        cell.drop(column, pmos_bottom, nbias_line)
    cell.line(MET2, min(src_columns) - 0.2, max(src_columns) + 0.2, src_line)
    diode = unit.columns[2]
    cell.drop(diode, pmos_bottom, pbias_line)

    # MATCHED NMOS PAIR
    # xmn2 | xmn1 mirrored about their shared vss source, each outer drain
    # carrying a dummy on that drain's net.
    mirror_x = diode - (2 * 0.29 + 4 * nmos_length + 3 * 0.29) / 2
    pair = cell.fingers(mirror_x, nmos_bottom, nmos_width, nmos_length, ["nbias", "nbias", "nbias", "pbias"])
    cell.strap(pair, 0, 1)
    cell.strap(pair, 3, 4)
    cell.riser(MET1, pair.columns[2], bottom_tap, nmos_bottom)
    nmos_pad = nmos_top + PAD_RISE
    cell.via(1, pair.columns[1], nmos_pad)
    cell.riser(MET2, pair.columns[1], nmos_pad, nbias_line)
    cell.via(1, pair.columns[3], nmos_pad)
    cell.riser(MET2, pair.columns[3], nmos_pad, pbias_line)
    cell.line(MET2, diode - 0.2, pair.columns[3] + 0.2, pbias_line)
    cell.implant(NSDM, mirror_x, nmos_bottom, pair.right, nmos_top, 0.125)

    # START-UP NMOS
    w2, l2, _ = startup["xms2"]
    ms2_x = gate_x - 0.29 - l2 / 2
    ms2 = cell.fingers(ms2_x, nmos_bottom, w2, l2, ["nbias"])
    cell.riser(MET1, ms2.columns[0], bottom_tap, nmos_bottom)
    cell.via(1, ms2.columns[1], nmos_bottom + w2 / 2, upright=True)
    cell.riser(MET2, ms2.columns[1], nmos_bottom + w2 / 2, sense_line)
    cell.implant(NSDM, ms2_x, nmos_bottom, ms2.right, ms2.top, 0.125)

    # xms3 sits under the left xmp2 units, so that its drain climbs on met3
    # straight to the pbias gate line.
    w3, l3, _ = startup["xms3"]
    climb_x = (pbias_gates[0] + pbias_gates[1]) / 2
    ms3_x = climb_x - 0.5 - (0.435 + l3)
    ms3 = cell.fingers(ms3_x, nmos_top - w3, w3, l3, ["sense"])
    cell.riser(MET1, ms3.columns[0], bottom_tap, ms3.bottom)
    drain_y = nmos_top - w3 / 2
    cell.via(1, ms3.columns[1], drain_y, upright=True)
    cell.line(MET2, ms3.columns[1] - 0.13, climb_x + 0.185, drain_y, 0.16)
    cell.via(2, climb_x, drain_y)
    cell.box(MET3, climb_x - 0.165, drain_y - 0.165, climb_x + 0.165, pad_y + 0.165)
    cell.via(2, climb_x, pad_y)
    sense_gate = ms3.gate_x[0]
    cell.via(1, sense_gate, nmos_pad)
    cell.riser(MET2, sense_gate, nmos_pad, sense_line)
    cell.implant(NSDM, ms3_x, ms3.bottom, ms3.right, ms3.top, 0.125)

    # sense line
    cell.line(MET2, ms1.columns[0] - 0.2, sense_gate + 0.2, sense_line)
    cell.label(MET2, "sense", ms1.columns[0], sense_line)

    # nbias line
    cell.box(MET1, gate_x - 0.15, ms2.top + PAD_RISE, gate_x + 0.15, ms4.top + PAD_RISE)
    cell.via(1, gate_x, nbias_line)
    cell.line(MET2, gate_x - 0.2, max(nbias_columns) + 0.2, nbias_line)

    # DEGENERATION RESISTOR
    # Segment 0 is a dummy on vdda and the last a dummy on vss. The chain turns
    # at alternate ends, so with an even count both of its ends are on the left.
    length = 2 * HEAD + segment
    resistor_x = snap((cell_right - length) / 2)
    heads = []
    for k in range(SEGMENTS + 2):
        heads.append(cell.resistor_across(resistor_x, resistor_bottom + k * RESISTOR_PITCH, resistor_width, segment, implants=False))
    low, high = resistor_bottom, resistor_top
    cell.box(RPM, resistor_x - 0.2, low - 0.46, resistor_x + length + 0.2, high + 0.46)
    cell.box(PSDM, resistor_x - 0.11, low - 0.11, resistor_x + length + 0.11, high + 0.11)
    cell.box(NPC, resistor_x - 0.095, low - 0.095, resistor_x + length + 0.095, high + 0.095)
    link = {0: (resistor_x + 0.2, resistor_x + 0.7), 1: (resistor_x + length - 0.7, resistor_x + length - 0.2)}

    def join(side, y1, y2):
        cell.box(MET1, link[side][0], y1, link[side][1], y2)

    for side in (0, 1):
        join(side, well_tap, heads[0][side][1])
        join(side, heads[-1][side][1], top_tap)
    join(0, heads[0][0][1], heads[1][0][1])
    for k in range(1, SEGMENTS):
        side = k % 2
        join(side, heads[k][side][1], heads[k + 1][side][1])

    # src from the chain's far end down to the left xmp2 units
    src_x = resistor_x + 1.6
    src_top = heads[SEGMENTS][0][1]
    jog_y = well_tap + 0.8
    src_drop = left.columns[0]
    cell.via(1, src_x, src_top)
    cell.riser(MET2, src_x, jog_y - 0.15, src_top, 0.15)
    cell.line(MET2, src_x - 0.15, src_drop + 0.15, jog_y)
    cell.riser(MET2, src_drop, pad_y, jog_y + 0.15, 0.15)
    cell.via(1, src_drop, pad_y, upright=True)

    # TAPS AND WELL
    cell.tap(EDGE - 0.3, right.right + 0.3, well_tap, True)
    cell.line(MET1, EDGE, cell_right, well_tap, 0.13)
    well_bottom = min(pmos_bottom, ms1.bottom) - 0.5
    cell.box(NWELL, EDGE - 0.6, well_bottom, right.right + 0.6, well_tap + 0.5)
    for y in (bottom_tap, top_tap):
        cell.tap(0.3, cell_right - 0.3, y, False)
        cell.via(1, 0.55, y)
    cell.riser(MET2, 0.55, bottom_tap, top_tap, 0.15)

    # PORTS
    cell.label(MET2, "pbias", cell_right - 0.3, pad_y)
    cell.label(MET1, "vdda", cell_right - 0.3, well_tap)
    cell.label(MET1, "vss", cell_right - 1.0, bottom_tap)

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(USAGE)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1])
