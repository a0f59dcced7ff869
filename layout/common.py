import os
import sys
import tempfile

import gdstk

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RULES
GRID = 0.005
POLY_EXT = 0.18          # gate past active
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACT = 0.07          # active around a contact
CONT_GATE = 0.11         # diffusion contact to gate
DIFF = 0.44              # diffusion between two gates
VIA = 0.19
VIA_SPACE = 0.22
STRAP = 0.30             # Metal2 strap across a row
STRAP_PITCH = 0.56
STRIPE = 0.26            # Metal1 on a diffusion
PAD = 0.40               # metal pad around a single via


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    """A SPICE value in SI units."""
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Cell:
    """A gdstk cell with rectangles, pins and via stacks in um."""

    def __init__(self, library, name):
        self.library = library
        self.cell = library.new_cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def pin(self, layer, x0, y0, x1, y1, net):
        number, _ = LAYER[layer]
        box = self.rect(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=2))
        self.cell.add(gdstk.Label(net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                                  layer=number, texttype=2))

    def place(self, other, x=0.0, y=0.0, rotation=0.0, x_reflection=False):
        child = other.cell if isinstance(other, Cell) else other
        self.cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))

    def hwire(self, layer, x0, x1, y, width=0.30):
        return self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.30):
        return self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via stack centred at (x, y) from metal bottom to metal top."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            size, space, enclose = (VIA, VIA_SPACE, 0.06) if level < 4 else (0.42, 0.42, 0.10)
            if level < 4 and columns > 3 and rows > 3:
                space = 0.29  # wider spacing inside large via arrays
            pitch = size + space
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    vx = x - width / 2 + column * pitch
                    vy = y - height / 2 + row * pitch
                    self.rect(VIAS[level], vx, vy, vx + size, vy + size)
            lower_pad = max(PAD, width + 2 * enclose), max(PAD, height + 2 * enclose)
            upper = METALS[level + 1]
            upper_enclose = 0.42 if upper == "TopMetal1" else enclose
            upper_pad = max(PAD, width + 2 * upper_enclose), max(PAD, height + 2 * upper_enclose)
            if upper == "TopMetal1":
                upper_pad = max(upper_pad[0], 1.64), max(upper_pad[1], 1.64)
            self.rect(METALS[level], x - lower_pad[0] / 2, y - lower_pad[1] / 2, x + lower_pad[0] / 2, y + lower_pad[1] / 2)
            self.rect(upper, x - upper_pad[0] / 2, y - upper_pad[1] / 2, x + upper_pad[0] / 2, y + upper_pad[1] / 2)

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def contacts_along(cell, x0, x1, y0, y1, layer="Cont", size=CONT, space=CONT_SPACE):
    """An array of contacts or vias filling a box, centred."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = (x0 + x1 - width) / 2
    bottom = (y0 + y1 - height) / 2
    for column in range(columns):
        for row in range(rows):
            cx = snap(left + column * pitch)
            cy = snap(bottom + row * pitch)
            cell.rect(layer, cx, cy, cx + size, cy + size)


# TRANSISTOR ROWS
class Row:
    """Terminal geometry of a drawn finger row, in the parent's coordinates."""

    def __init__(self):
        self.straps = {}      # diffusion net -> (x0, x1, y) of its Metal2 strap
        self.gates = {}       # gate net -> (x0, x1, y) of its Metal1 gate strap
        self.box = None


def mos_row(cell, x, y, kind, finger, length, pattern, straps=None, gate_side=None):
    """Draw one active strip of gates at (x, y), the lower left corner of the active.

    pattern alternates diffusion and gate nets: [d0, g0, d1, g1, ..., dn]. Every finger is
    `finger` um wide and `length` long. The first gate net gets its poly bar above the row,
    a second one below. Each diffusion net gets a Metal2 strap across the row; straps lie
    over the active where they fit and below it otherwise (its Metal1 stripes run down to it).
    """
    diffusions = pattern[0::2]
    gate_nets = pattern[1::2]
    order = []
    for net in gate_nets:
        if net not in order:
            order.append(net)
    if gate_side is None:
        gate_side = {net: ("top" if index == 0 else "bottom") for index, net in enumerate(order)}
    assert len(set(gate_side[net] for net in order)) == len(order) or len(order) == 1, "two gate nets on one side"

    end = CONT_ACT + CONT + CONT_GATE
    pitch = DIFF + length
    width = 2 * end + len(gate_nets) * length + (len(gate_nets) - 1) * DIFF
    cell.rect("Activ", x, y, x + width, y + finger)
    row = Row()
    row.box = (x, y, x + width, y + finger)

    # wells and implants
    if kind == "pmos":
        cell.rect("pSD", x - 0.30, y - 0.30, x + width + 0.30, y + finger + 0.30)
        cell.rect("NWell", x - 0.31, y - 0.31 - 1.0, x + width + 0.31, y + finger + 0.31 + 1.0)

    # diffusion stripes
    nets = []
    for net in diffusions:
        if net not in nets:
            nets.append(net)
    if straps is None:
        straps = {}
        inside = int((finger - 0.1 + STRAP_PITCH - STRAP) / STRAP_PITCH)
        below = 0
        for index, net in enumerate(nets):
            if index < inside:
                straps[net] = 0.05 + STRAP / 2 + index * STRAP_PITCH
            else:
                below += 1
                straps[net] = -0.9 - (below - 1) * STRAP_PITCH
    stripe_x = []
    for index, net in enumerate(diffusions):
        if index == 0:
            left = x + CONT_ACT
        else:
            left = x + end + index * length + (index - 1) * DIFF + CONT_GATE
        stripe_x.append(left + CONT / 2)
        contacts_along(cell, left, left + CONT, y + CONT_ACT, y + finger - CONT_ACT)
        strap_y = y + straps[net]
        low = min(y + 0.02, strap_y - STRAP / 2)
        high = max(y + finger - 0.02, strap_y + STRAP / 2, low + 0.40)
        cell.rect("Metal1", left + CONT / 2 - STRIPE / 2, low, left + CONT / 2 + STRIPE / 2, high)
        cell.rect("Via1", left + CONT / 2 - VIA / 2, strap_y - VIA / 2, left + CONT / 2 + VIA / 2, strap_y + VIA / 2)
    for net in nets:
        xs = [sx for sx, dn in zip(stripe_x, diffusions) if dn == net]
        strap_y = y + straps[net]
        x0, x1 = min(xs) - STRIPE / 2, max(xs) + STRIPE / 2
        if x1 - x0 < 0.50:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        cell.rect("Metal2", x0, strap_y - STRAP / 2, x1, strap_y + STRAP / 2)
        row.straps[net] = (snap(x0), snap(x1), snap(strap_y))

    # gates and their bars
    gate_x = [x + end + index * pitch for index in range(len(gate_nets))]
    for net in order:
        xs = [gx for gx, gn in zip(gate_x, gate_nets) if gn == net]
        top = gate_side[net] == "top"
        others = len(order) > 1
        bar0 = y + finger + (0.36 if others else POLY_EXT) if top else y - (0.36 if others else POLY_EXT) - 0.30
        bar1 = bar0 + 0.30
        for gx in gate_x:
            if gx in xs:
                if top:
                    cell.rect("GatPoly", gx, y - POLY_EXT, gx + length, bar1)
                else:
                    cell.rect("GatPoly", gx, bar0, gx + length, y + finger + POLY_EXT)
            elif others and gate_side[net] == "top":
                cell.rect("GatPoly", gx, y - POLY_EXT, gx + length, y + finger + POLY_EXT)
        bx0, bx1 = min(xs), max(xs) + length
        if bx1 - bx0 < 0.40:
            bx0 = (bx0 + bx1) / 2 - 0.20
            bx1 = bx0 + 0.40
        cell.rect("GatPoly", bx0, bar0, bx1, bar1)
        contacts_along(cell, bx0 + 0.07, bx1 - 0.07, bar0 + 0.07, bar1 - 0.07)
        cell.rect("Metal1", bx0 + 0.02, bar0 + 0.02, bx1 - 0.02, bar1 - 0.02)
        row.gates[net] = (snap(bx0), snap(bx1), snap((bar0 + bar1) / 2))
    return row


def tap(cell, x0, y0, x1, y1, kind):
    """Substrate (ptap) or well (ntap) tie with Metal1 over its contacts."""
    cell.rect("Activ", x0, y0, x1, y1)
    if kind == "ptap":
        cell.rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        cell.rect("NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    contacts_along(cell, x0 + CONT_ACT, x1 - CONT_ACT, y0 + CONT_ACT, y1 - CONT_ACT)
    cell.rect("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


# KIT DEVICES
_KIT = None


def kit_device(library, name, cellname, **parameters):
    """One PCell of the kit drawn by KLayout, read back as a gdstk cell."""
    global _KIT
    if _KIT is None:
        root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
        sys.path.append(root)
        sys.path.append(root + "/pycell4klayout-api/source/python")
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        _KIT = klayout.db
    db = _KIT
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cellname)
    device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path)
        cell = gdstk.read_gds(path).cells
    drawn = [c for c in cell if c.name == cellname][0]
    # pins of the PCell become plain metal in the parent
    drawn.filter([(8, 2), (63, 0)], remove=True)
    drawn.remove(*drawn.labels)
    library.add(drawn)
    return drawn


def new_library():
    return gdstk.Library("dewkay", unit=1e-6, precision=1e-9)
