"""Shapes and devices that the layout scripts share."""
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20)
MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM, NSDM, PSDM, LVTN, NPC = (70, 44), (71, 20), (89, 44), (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES = (86, 20), (66, 13)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
# cut, its side, and the half sizes of the pads below and above it
VIAS = {1: (VIA1, 0.15, (MET1, 0.16, 0.13), (MET2, 0.16, 0.13)),
        2: (VIA2, 0.2, (MET2, 0.185, 0.14), (MET3, 0.165, 0.165)),
        3: (VIA3, 0.2, (MET3, 0.19, 0.19), (MET4, 0.165, 0.165))}

# POLY RESISTORS
HEAD = 2.08       # poly beyond the body at each end, around the 2 um contact slot

# TRANSISTOR ROWS
END = 0.29        # outer source or drain, its contact 0.145 from the edge
GAP = 0.29        # shared source or drain between two gates
PAD_RISE = 0.32   # first gate contact above the diffusion
PAD_PITCH = 0.6   # further rows of gate contacts


def snap(value):
    return round(value / 0.005) * 0.005


def spice_devices(name):
    """Instances of spice/NAME.spice as {instance: (nets, model, {parameter: value})}."""
    devices = {}
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (plain[:-1], plain[-1], {k: float(v) for k, v in parameters.items()})
    return devices


def size(devices, instance, *keys):
    """The named parameters of one instance, or an error naming what is missing."""
    if instance not in devices:
        raise SystemExit(f"no instance {instance} in the schematic")
    parameters = devices[instance][2]
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise SystemExit(f"{instance} has no {', '.join(missing)} in the schematic")
    return [parameters[key] for key in keys]


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # VIAS
    def via(self, level, x, y, upright=False):
        """A via cut of the given level with its landing pads above and below.
        upright turns the pads, for a cut on a vertical strip."""
        cut, side, (below, below_x, below_y), (above, above_x, above_y) = VIAS[level]
        if upright:
            below_x, below_y, above_x, above_y = below_y, below_x, above_y, above_x
        self.square(cut, x, y, side)
        self.box(below, x - below_x, y - below_y, x + below_x, y + below_y)
        self.box(above, x - above_x, y - above_y, x + above_x, y + above_y)

    # CONTACT COLUMNS
    def contact_column(self, x, y1, y2):
        """licon, li, mcon and a met1 strip up a source or drain, centred on x."""
        count = max(1, int((y2 - y1 - 0.12 + 0.17) // 0.34))
        start = (y1 + y2) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(LICON, x, start + k * 0.34, 0.17)
        low, high = start - 0.085 - 0.08, start + (count - 1) * 0.34 + 0.085 + 0.08
        self.box(LI, x - 0.085, low, x + 0.085, high)
        mcons = max(1, int((high - low - 0.16 + 0.19) // 0.36))
        first = (low + high) / 2 - (mcons - 1) * 0.18
        for k in range(mcons):
            self.square(MCON, x, first + k * 0.36, 0.17)
        self.box(MET1, x - 0.13, y1, x + 0.13, y2)

    def gate_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.square(POLY, x, y, 0.34)
        self.square(NPC, x, y, 0.37)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)

    def mos(self, x, edge, width, length, up, strip_end):
        """One single-finger transistor with its gate along y.

        The diffusion starts at edge and grows up (NMOS row) or down (PMOS row),
        the gate contact sits beyond edge, and both source and drain strips run
        on met1 from edge to strip_end. Returns (source x, gate x, drain x)."""
        sd = 0.31
        sign = 1 if up else -1
        far = edge + sign * width
        self.box(DIFF, x, edge, x + 2 * sd + length, far)
        gate_x = x + sd + length / 2
        pad_y = edge - sign * PAD_OFFSET
        self.box(POLY, x + sd, far + sign * 0.13, x + sd + length, pad_y)
        self.gate_contact(gate_x, pad_y)
        source_x, drain_x = x + 0.145, x + 2 * sd + length - 0.145
        for strip_x in (source_x, drain_x):
            self.contact_column(strip_x, min(edge, far), max(edge, far))
            self.box(MET1, strip_x - 0.13, edge, strip_x + 0.13, strip_end)
        return source_x, gate_x, drain_x, pad_y

    # TRANSISTOR ROWS
    def fingers(self, x, y, width, length, gates, rows=None):
        """Gates along y over one diffusion from (x, y) up to y + width, one finger
        for each entry of gates (its net). The gate contacts sit above the
        diffusion, in the row that rows gives each net (0 nearest), joined on
        met1 and, for a single net, by a poly strap. Returns a Row."""
        rows = rows or {net: 0 for net in gates}
        columns, gate_x, right = self.diffusion(x, y, width, length, len(gates))
        top = y + width
        for column in columns:
            self.contact_column(column, y, top)
        pads = {}
        for gx, net in zip(gate_x, gates):
            pad_y = top + PAD_RISE + rows[net] * PAD_PITCH
            self.box(POLY, gx - length / 2, y - 0.13, gx + length / 2, pad_y)
            self.gate_contact(gx, pad_y)
            pads.setdefault(net, []).append((gx, pad_y))
        for net, points in pads.items():
            xs = [px for px, _ in points]
            pad_y = points[0][1]
            self.box(MET1, min(xs) - 0.16, pad_y - 0.145, max(xs) + 0.16, pad_y + 0.145)
            if len(set(gates)) == 1:
                self.box(POLY, min(xs) - length / 2, pad_y - 0.17, max(xs) + length / 2, pad_y + 0.17)
        return Row(columns, gate_x, y, top, right, pads)

    def diffusion(self, x, y, width, length, count):
        """The diffusion of count fingers. Returns the centres of its source and
        drain columns and of its gates, and its right edge."""
        pitch = length + GAP
        right = x + 2 * END + count * length + (count - 1) * GAP
        self.box(DIFF, x, y, right, y + width)
        columns = [x + END / 2 + k * pitch for k in range(count + 1)]
        columns[0], columns[-1] = x + 0.145, right - 0.145
        gate_x = [x + END + length / 2 + k * pitch for k in range(count)]
        return columns, gate_x, right

    def implant(self, layer, x1, y1, x2, y2, margin):
        self.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    # STRAPS
    def drop(self, x, y1, y2):
        """met1 strip down a contact column to a via1 onto met2 at y2."""
        self.box(MET1, x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))
        self.via(1, x, y2, upright=True)

    def bus(self, layer, xs, y, half=0.15):
        self.box(layer, min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)

    # TAPS
    def tap(self, x1, x2, y, well):
        """Tap strip on met1 from x1 to x2 at y: a well tap (NSDM) or a substrate tap (PSDM)."""
        self.box(TAP, x1, y - 0.22, x2, y + 0.22)
        self.box(NSDM if well else PSDM, x1 - 0.125, y - 0.345, x2 + 0.125, y + 0.345)
        self.tap_contacts(x1, x2, y)

    def tap_contacts(self, x1, x2, y):
        count = int((x2 - x1 - 0.2) // 0.34)
        for k in range(count):
            self.square(LICON, x1 + 0.185 + k * 0.34, y, 0.17)
        li_end = x1 + 0.185 + (count - 1) * 0.34 + 0.165
        self.box(LI, x1 + 0.02, y - 0.085, li_end, y + 0.085)
        mcons = int((li_end - x1 - 0.25 - 0.085) // 0.36) + 1
        for k in range(mcons):
            self.square(MCON, x1 + 0.25 + k * 0.36, y, 0.17)
        self.box(MET1, x1 + 0.1, y - 0.13, x1 + 0.25 + (mcons - 1) * 0.36 + 0.2, y + 0.13)

    # POLY RESISTORS
    def resistor_across(self, x, y, width, length, implants=True):
        """res_high_po body of width x length lying along x from (x, y), a 2 um
        contact slot at each end. Without implants the caller covers a whole
        array with one RPM, PSDM and NPC, since separate ones at a tight pitch
        break the implant spacing. Returns the left and right heads on met1."""
        right = x + 2 * HEAD + length
        self.box(POLY, x, y, right, y + width)
        self.box(POLYRES, x + HEAD, y, x + HEAD + length, y + width)
        if implants:
            self.box(RPM, x - 0.2, y - 0.46, right + 0.2, y + width + 0.46)
            self.implant(PSDM, x, y, right, y + width, 0.11)
            self.implant(NPC, x, y, right, y + width, 0.095)
        centre = y + width / 2
        heads = []
        for low in (x + 0.08, right - 0.08 - 2.0):
            self.box(LICON, low, centre - 0.095, low + 2.0, centre + 0.095)
            self.box(LI, low - 0.08, y, low + 2.08, y + width)
            for k in range(6):
                self.square(MCON, low + 0.1 + k * 0.36, centre, 0.17)
            self.box(MET1, low - 0.055, centre - 0.125, low + 2.055, centre + 0.125)
            heads.append((low + 1.0, centre))
        return heads


PAD_OFFSET = 0.55  # gate contact centre from the diffusion edge, single fingers


class Row:
    """A transistor row: contact columns, gate centres, diffusion span and gate pads."""

    def __init__(self, columns, gate_x, bottom, top, right, pads):
        self.columns = columns
        self.gate_x = gate_x
        self.bottom = bottom
        self.top = top
        self.right = right
        self.pads = pads
