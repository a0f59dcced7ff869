import math
import os
import sys

from layout.common import (CONT, CONT_ACT, CONT_GATE, DIFF, METALS, VIAS, Cell, contacts_along, kit_device, mos_row,
                           new_library, number, snap, tap)

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "ota1.spice")
PORTS = ["VDD", "VSS", "IB", "INP", "INN", "OUT", "CH", "CHB"]
SUPPLIES = ("VDD", "VSS")
WIDE = ("VDD", "VSS", "OUT", "TAIL")      # nets with wide straps and trunks

# PLAN
# A row is (letters, finger order, dummies at both ends). A space in the order breaks the
# active. Rows are listed from the bottom of their column upwards.
LEFT_ROWS = [
    ({"O": "xm6", "B": "xmb2"}, "B" + "O" * 41, False),                                            # output sink
    ({"T": "xmt", "A": "xmat", "R": "xmb4"}, "T" * 10 + "AAAA" + "RR" + "AAAA" + "T" * 10, False),  # tails
    ({"T": "xmt", "N": "xmnt", "R": "xmr2"}, "T" * 10 + "NNNN" + "RRRR" + "NNNN" + "T" * 10, False),
    ({"A": "xm1", "B": "xm2"}, "AABB" * 4 + "BBAA" * 4, True),                                     # input pair
    ({"A": "xm1c", "B": "xm2c"}, "AAAAAAAA " + "B" * 16 + " AAAAAAAA", True),                     # cascodes
    ({"A": "xmn1", "B": "xmn2"}, "AABBBBAA", True),                                               # nulling pair
    ({"A": "xma1", "B": "xma2"}, "AABBBBAA" * 2, True),                                           # auxiliary pair
    ({"A": "xma1c", "B": "xma2c", "V": "xmb6"}, "AA BBBB AA VV", False),
    ({"M": "xmb7"}, "M", False),
    ({"a": "xsian", "d": "xsjbn", "b": "xsibn", "c": "xsjan"}, "adbc" * 6, False),                # input chopper
    ({"a": "xsoan", "d": "xsqbn", "b": "xsobn", "c": "xsqan"}, "adbc" * 2, False),                # output chopper
    ({"S": "xshn"}, "SSSS", False),
]
RIGHT_ROWS = [
    ({"P": "xm5"}, "P" * 52, False),                                                              # output source
    ({"A": "xm3", "B": "xm4"}, "AABBBBAA" * 3 + "AABB", True),                                     # mirror
    ({"F": "xmr1"}, "FF", False),
    ({"0": "xmb0", "1": "xmb1", "3": "xmb3", "5": "xmb5"}, "00113355", False),                     # bias
    ({"T": "xmtc"}, "T", False),
    ({"A": "xmaa", "B": "xmab"}, "AABBBBAA" * 2, True),                                           # auxiliary loads
    ({"a": "xsiap", "d": "xsjbp", "b": "xsibp", "c": "xsjap"}, "adbc" * 6, False),
    ({"a": "xsoap", "d": "xsqbp", "b": "xsobp", "c": "xsqap"}, "adbc" * 4, False),
    ({"S": "xshp"}, "SSSS", False),                                                               # power-on hold
    ({"P": "xmhp1"}, "P", False),
    ({"P": "xmhp2"}, "P", False),
    ({"N": "xmhn1"}, "N", False),
    ({"N": "xmhn2"}, "N", False),
]
# Passives by the half of the channel they are wired to. The resistors and xct are stacked above
# the left rows, xcc above the right rows, and xclp and xcn lie over the rows side by side.
PASSIVES = {"L": ["xrlp", "xrc", "xct", "xclp"], "R": ["xcc", "xcn"]}

# SPACING
SEGMENT_GAP = 0.80
ROW_GAP = 1.00
TAP = 1.00                 # tap strip height
TAP_GAP = 0.60
TRUNK = 0.38
TRUNK_PITCH = 0.62
SUPPLY_TRUNK = 4.00

# Strap order of the output chopper rows, bottom to top. The clock runs lie along the outer
# straps, so those are G and NUL: a clock edge coupled into QA or QB is carried onto NUL by the
# chopper and leaves an offset, while one coupled into NUL alone averages out.
CHOPPER_STRAPS = ["G", "QA", "QB", "NUL"]


def value(text):
    """A size in um."""
    return number(text) * 1e6


def read_netlist(path):
    """Devices of ota1 as name -> nodes, model and sizes in um."""
    devices = {}
    inside = False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "ota1"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words if "=" in word)
            device = {"nodes": plain[:-1], "model": plain[-1]}
            for key in ("w", "l"):
                device[key] = value(params[key])
            device["ng"] = int(params.get("ng", 1))
            devices[words[0].lower()] = device
    return devices


# ROW PLANNING
def chain(fingers, devices):
    """Diffusion and gate nets of one active strip, flipping fingers so neighbours share a net."""
    for flip in (False, True):
        drain, gate, source = devices[fingers[0]]["nodes"][:3]
        pattern = [source, gate, drain] if flip else [drain, gate, source]
        for name in fingers[1:]:
            drain, gate, source = devices[name]["nodes"][:3]
            if pattern[-1] == drain:
                pattern += [gate, source]
            elif pattern[-1] == source:
                pattern += [gate, drain]
            else:
                break
        else:
            return pattern
    raise ValueError(f"fingers {' '.join(fingers)} share no diffusion")


def plan_rows(devices):
    """Finger width, length and strips of every planned row; every MOS must be planned."""
    plans = LEFT_ROWS + RIGHT_ROWS
    counts = {}
    for letters, order, _ in plans:
        for letter in order.replace(" ", ""):
            counts[letters[letter]] = counts.get(letters[letter], 0) + 1
    mos = {name for name, device in devices.items() if device["model"].startswith("sg13_lv_")}
    missing = sorted(mos - set(counts))
    unknown = sorted(set(counts) - mos)
    if missing or unknown:
        raise ValueError(f"plan and netlist differ: not planned {missing}, not in netlist {unknown}")

    rows = []
    for letters, order, dummies in plans:
        names = sorted(set(letters[letter] for letter in order.replace(" ", "")))
        fingers = {snap(devices[name]["w"] / counts[name]) for name in names}
        lengths = {devices[name]["l"] for name in names}
        kinds = {devices[name]["model"][-4:] for name in names}
        if len(fingers) > 1 or len(lengths) > 1 or len(kinds) > 1:
            raise ValueError(f"row {order} mixes finger widths {fingers}, lengths {lengths} or types {kinds}")
        finger = fingers.pop()
        for name in names:
            if abs(finger * counts[name] - devices[name]["w"]) > 0.005 * devices[name]["w"]:
                raise ValueError(f"{name}: {counts[name]} fingers of {finger} um miss w")
        strips = [chain([letters[letter] for letter in part], devices) for part in order.split()]
        gates = []
        for strip in strips:
            for net in strip[1::2]:
                if net not in gates:
                    gates.append(net)
        if len(gates) > 2:
            raise ValueError(f"row {order} has more than two gate nets")
        rows.append({"finger": finger, "length": lengths.pop(), "kind": kinds.pop(), "strips": strips,
                     "gates": gates, "dummies": dummies})
    return rows


def strap_offsets(row):
    """Height of each diffusion net's strap above the active, and its width."""
    nets = []
    for strip in row["strips"]:
        for net in strip[0::2]:
            if net not in nets:
                nets.append(net)
    if sorted(nets) == sorted(CHOPPER_STRAPS):
        nets = list(CHOPPER_STRAPS)
    finger = row["finger"]
    wide = [net for net in nets if net in WIDE]
    narrow = len(nets) - len(wide)
    wide_pitch = (finger - 0.10 - 0.56 * narrow) / max(1, len(wide))
    if wide_pitch >= 0.56:
        # narrow straps at the minimum pitch, the rest of the finger shared by the wide ones
        offsets, widths = {}, {}
        bottom = 0.05
        for net in nets:
            pitch = wide_pitch if net in WIDE else 0.56
            offsets[net] = snap(bottom + pitch / 2)
            widths[net] = snap(min(pitch - 0.30, 2.0)) if net in WIDE else 0.30
            bottom += pitch
        return offsets, widths
    if len(row["gates"]) > 1:
        raise ValueError(f"fingers of {finger} um too narrow for {len(nets)} straps beside two gates")
    inside = int((finger - 0.10 + 0.26) / 0.56)
    offsets = {}
    for index, net in enumerate(nets):
        offsets[net] = 0.20 + index * 0.56 if index < inside else -0.90 - (index - inside) * 0.56
    return offsets, {net: 0.30 for net in nets}


def strip_width(strip, length):
    gates = len(strip) // 2
    return 2 * (CONT_ACT + CONT + CONT_GATE) + gates * length + (gates - 1) * DIFF


def row_width(row):
    width = sum(strip_width(strip, row["length"]) for strip in row["strips"])
    width += SEGMENT_GAP * (len(row["strips"]) - 1)
    if row["dummies"]:
        width += 2 * (0.38 + row["length"])
    return width


def row_extent(row):
    """Lowest point, tap top and highest point relative to the bottom of the active."""
    offsets, widths = strap_offsets(row)
    bottom = min([-0.18] + [offsets[net] - widths[net] / 2 for net in offsets])
    if len(row["gates"]) > 1:
        bottom = min(bottom, -0.66)
    tap_top = bottom - TAP_GAP
    top = row["finger"] + (0.66 if len(row["gates"]) > 1 else 0.48)
    if row["kind"] == "pmos":
        return tap_top - TAP - 0.31, tap_top, row["finger"] + 1.31
    return tap_top - TAP - 0.03, tap_top, top


# WIRING HELPERS
def drop(cell, x, y, bottom, top, width, height):
    """Via arrays filling a width x height crossing from one metal up to another."""
    box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cell.rect(METALS[level], *box)
        contacts_along(cell, box[0] + 0.06, box[2] - 0.06, box[1] + 0.055, box[3] - 0.055,
                       layer=VIAS[level], size=0.19, space=0.29)
    cell.rect(METALS[high], *box)


def via1(cell, x, y):
    cell.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Wiring:
    """Vertical Metal3 trunks and the runs that land on them.

    A trunk is keyed by net and side, "L" for the left column and "R" for the right one, so that
    Metal2 runs from the two columns never meet in the channel.
    """

    def __init__(self, cell):
        self.cell = cell
        self.trunk_x = {}
        self.landings = {}
        self.metal4 = []

    def width(self, net):
        if net in SUPPLIES:
            return SUPPLY_TRUNK
        return 2.0 if net in WIDE else TRUNK

    def metal2_run(self, net, side, x, y, width):
        trunk = self.trunk_x[net, side]
        self.cell.rect("Metal2", min(x, trunk), y - width / 2, max(x, trunk), y + width / 2)
        drop(self.cell, trunk, y, "Metal2", "Metal3", self.width(net), width)
        self.landings.setdefault((net, side), []).append(y)

    def clear(self, x0, x1, y, width):
        return all(x0 >= other[2] + 0.3 or other[0] >= x1 + 0.3 or y - width / 2 >= other[3] + 0.3
                   or other[1] >= y + width / 2 + 0.3 for other in self.metal4)

    def metal4_run(self, net, side, x, y, width=1.0, far_side=None):
        """Metal4 from x to the trunk, or from trunk to trunk when far_side is given."""
        trunk = self.trunk_x[net, side]
        if far_side:
            x = self.trunk_x[net, far_side]
        half = self.width(net) / 2
        x0, x1 = min(x, trunk - half), max(x, trunk + half)
        if not self.clear(x0, x1, y, width):
            raise ValueError(f"Metal4 run of {net} at y {y} crosses another")
        self.cell.rect("Metal4", min(x, trunk), y - width / 2, max(x, trunk), y + width / 2)
        self.metal4.append((x0, y - width / 2, x1, y + width / 2))
        for end in (side, far_side) if far_side else (side,):
            drop(self.cell, self.trunk_x[net, end], y, "Metal3", "Metal4", self.width(net), width)
            self.landings.setdefault((net, end), []).append(y)

    def free_y(self, x0, x1, width, start, step=1.6):
        y = start
        while not self.clear(x0, x1, y, width):
            y += step
        return snap(y)


def dummy(cell, kind, x, y, finger, length, side, net_y, pad_y):
    """Dummy gate beside the end diffusion at x, with gate, drain and source on that net."""
    if side < 0:
        gate = x - 0.04 - length
        contact = gate - CONT_GATE - CONT
        active = (contact - CONT_ACT, x)
    else:
        gate = x + 0.04
        contact = gate + length + CONT_GATE
        active = (x, contact + CONT + CONT_ACT)
    cell.rect("Activ", active[0], y, active[1], y + finger)
    if kind == "pmos":
        cell.rect("pSD", active[0] - 0.30, y - 0.30, active[1] + 0.30, y + finger + 0.30)
    contacts_along(cell, contact, contact + CONT, y + CONT_ACT, y + finger - CONT_ACT)
    stripe = contact + CONT / 2
    middle = gate + length / 2
    pad = max(length, 0.30) / 2
    cell.rect("GatPoly", gate, y - 0.18, gate + length, pad_y)
    cell.rect("GatPoly", middle - pad, pad_y - 0.30, middle + pad, pad_y)
    contacts_along(cell, middle - pad + 0.07, middle + pad - 0.07, pad_y - 0.23, pad_y - 0.07)
    cell.rect("Metal1", stripe - 0.13, y + 0.02, stripe + 0.13, pad_y - 0.02)
    cell.rect("Metal1", min(stripe - 0.13, middle - pad), pad_y - 0.28, max(stripe + 0.13, middle + pad), pad_y - 0.02)
    via1(cell, stripe, net_y)
    return stripe, active


# ROWS
def draw_row(cell, wiring, row, x, y, side):
    """One planned row and its tap strip; signals run inward to the trunks, supplies outward."""
    finger, length, kind = row["finger"], row["length"], row["kind"]
    inward = 1 if side == "L" else -1
    offsets, widths = strap_offsets(row)
    two_gates = len(row["gates"]) > 1
    bars = {net: ("top" if index == 0 else "bottom") for index, net in enumerate(row["gates"])}
    gate_y = {net: (y + finger + (0.51 if two_gates else 0.33) if bars[net] == "top" else y - 0.51)
              for net in row["gates"]}

    left = x + (0.38 + length if row["dummies"] else 0.0)
    spans = {}
    gate_vias = {}
    for strip in row["strips"]:
        drawn = mos_row(cell, left, y, kind, finger, length, strip, straps=offsets,
                        gate_side={net: bars[net] for net in strip[1::2]})
        for net, (x0, x1, _) in drawn.straps.items():
            spans.setdefault(net, []).extend([x0, x1])
        for net, (x0, x1, bar) in drawn.gates.items():
            gx = snap((x0 + x1) / 2)
            via1(cell, gx, bar)
            cell.rect("Metal2", gx - 0.15, min(bar - 0.145, gate_y[net] - 0.15),
                      gx + 0.15, max(bar + 0.145, gate_y[net] + 0.15))
            gate_vias.setdefault(net, []).append(gx)
        left += strip_width(strip, length) + SEGMENT_GAP
    right = left - SEGMENT_GAP

    # dummies
    if row["dummies"]:
        pad_y = y + finger + 0.48
        first, last = row["strips"][0][0], row["strips"][-1][-1]
        stripe, _ = dummy(cell, kind, x + 0.38 + length, y, finger, length, -1, y + offsets[first], pad_y)
        spans[first].append(stripe - 0.13)
        stripe, active = dummy(cell, kind, right, y, finger, length, 1, y + offsets[last], pad_y)
        spans[last].append(stripe + 0.13)
        right = active[1]
    if kind == "pmos":
        cell.rect("pSD", x - 0.30, y - 0.30, right + 0.30, y + finger + 0.30)

    # straps and gates to trunks
    for net, xs in spans.items():
        if net in SUPPLIES:
            far = max(xs) if inward > 0 else min(xs)
        else:
            far = min(xs) if inward > 0 else max(xs)
        wiring.metal2_run(net, side, far, y + offsets[net], widths[net])
    for net, xs in gate_vias.items():
        far = min(xs) if inward > 0 else max(xs)
        wiring.metal2_run(net, side, far - 0.15 * inward, gate_y[net], 0.30)

    # tap strip
    _, tap_top, top = row_extent(row)
    tap_y0, tap_y1 = y + tap_top - TAP, y + tap_top
    tap(cell, x, tap_y0, right, tap_y1, "ntap" if kind == "pmos" else "ptap")
    end = x + 0.3 if inward > 0 else right - 0.3
    via1(cell, end, (tap_y0 + tap_y1) / 2)
    wiring.metal2_run("VDD" if kind == "pmos" else "VSS", side, end + 0.15 * inward, (tap_y0 + tap_y1) / 2, 0.30)
    if kind == "pmos":
        cell.rect("NWell", x - 0.31, tap_y0 - 0.31, right + 0.31, y + top)


def stack_rows(cell, wiring, rows, x, side):
    """Rows one above another from y = 0; returns the top of the column."""
    cursor = 0.0
    for row in rows:
        bottom, _, top = row_extent(row)
        y = snap(cursor - bottom)
        draw_row(cell, wiring, row, x, y, side)
        cursor = y + top + ROW_GAP
    return cursor


# PASSIVES
def resistor(cell, wiring, library, device, name, x, y, side):
    """An rppd laid along x from (x, y); returns its height."""
    drawn = kit_device(library, "rppd", f"ota1_{name}", w=f"{device['w'] * 1e-6:.4g}",
                       l=f"{device['l'] * 1e-6:.6g}", b=0)
    width, length = device["w"], device["l"]
    origin_x, origin_y = x + length + 0.61, y + 0.2
    cell.place(drawn, origin_x, origin_y, rotation=math.pi / 2)
    ends = [(origin_x + 0.28, origin_y + 0.5), (origin_x - length - 0.28, origin_y + width - 0.5)]
    for (px, py), net in zip(ends, device["nodes"][:2]):
        drop(cell, px, py, "Metal1", "Metal4", 0.30, 0.60)
        wiring.metal4_run(net, side, px, py, 0.60)
    return width + 0.4


def capacitor(cell, wiring, library, device, name, x, y, side, bottom_side, top_side, bottom_y, top_y):
    """A cmim at (x, y) with both plates brought out to Metal4 runs at the given sides and heights."""
    drawn = kit_device(library, "cmim", f"ota1_{name}", w=f"{device['w'] * 1e-6:.4g}",
                       l=f"{device['l'] * 1e-6:.4g}")
    cell.place(drawn, x, y)
    size = device["w"]
    top_net, bottom_net = device["nodes"][:2]

    # bottom plate
    edge = x - 0.6 if bottom_side < 0 else x + size + 0.6
    outer = edge + 2.0 * bottom_side
    cell.rect("Metal5", edge, y + bottom_y - 0.5, outer, y + bottom_y + 0.5)
    via_x = outer - 0.5 * bottom_side
    cell.via(via_x, y + bottom_y, "Metal4", "Metal5")
    wiring.metal4_run(bottom_net, side, via_x, y + bottom_y)

    # top plate, out on TopMetal1 to a TopVia1 beside the cap
    edge = x + 1.15 if top_side < 0 else x + size - 1.15
    via_x = x - 4.0 if top_side < 0 else x + size + 4.0
    cell.rect("TopMetal1", edge, y + top_y - 0.82, via_x, y + top_y + 0.82)
    cell.via(via_x, y + top_y, "Metal4", "TopMetal1")
    wiring.metal4_run(top_net, side, via_x, y + top_y)


def channel(rows, devices):
    """Trunk nets of the left and right halves of the channel, in order from left to right."""
    halves = []
    for side, part, first in (("L", rows[:len(LEFT_ROWS)], ["IB", "CH", "CHB"]), ("R", rows[len(LEFT_ROWS):], [])):
        nets = list(first)
        terminals = [net for row in part for strip in row["strips"] for net in strip]
        terminals += [net for name in PASSIVES[side] for net in devices[name]["nodes"][:2]]
        for net in terminals:
            if net not in nets and net not in SUPPLIES:
                nets.append(net)
        halves.append(nets)
    # pads on the top edge need room between their trunks
    for index, net in zip((5, 9, 13), ("INP", "INN", "OUT")):
        halves[0].remove(net)
        halves[0].insert(index, net)
    return halves


# CELL
def draw_ota1(library, labels=False):
    devices = read_netlist(NETLIST)
    rows = plan_rows(devices)
    passives = {name for name, device in devices.items() if not device["model"].startswith("sg13_lv_")}
    placed = set(PASSIVES["L"] + PASSIVES["R"])
    if passives != placed:
        raise ValueError(f"passives differ: netlist {sorted(passives)}, plan {sorted(placed)}")
    left_rows, right_rows = rows[:len(LEFT_ROWS)], rows[len(LEFT_ROWS):]

    cell = Cell(library, "ota1")
    wiring = Wiring(cell)
    ports = {}

    # columns, channel and rails
    left_x = SUPPLY_TRUNK + 2.0
    left_width = max(row_width(row) for row in left_rows)
    for name in ("xrlp", "xrc", "xct"):
        size = devices[name]["l"] + 2.5 if name.startswith("xr") else devices[name]["w"] + 10.0
        left_width = max(left_width, size)
    cursor = left_x + left_width + 1.5
    halves = channel(rows, devices)
    for side, nets in zip("LR", halves):
        for net in nets:
            wiring.trunk_x[net, side] = snap(cursor + wiring.width(net) / 2)
            cursor += wiring.width(net) + TRUNK_PITCH - TRUNK
        cursor += 1.0
    right_x = cursor + 1.5
    right_width = max([row_width(row) for row in right_rows] + [devices["xcc"]["w"] + 10.0])
    left_vss = SUPPLY_TRUNK / 2
    vdd_x = snap(right_x + right_width + 1.5 + SUPPLY_TRUNK / 2)
    right_vss = vdd_x + SUPPLY_TRUNK + 1.0
    wiring.trunk_x["VSS", "L"] = left_vss
    wiring.trunk_x["VSS", "R"] = right_vss
    wiring.trunk_x["VDD", "R"] = vdd_x

    # rows
    left_top = stack_rows(cell, wiring, left_rows, left_x, "L")
    right_top = stack_rows(cell, wiring, right_rows, right_x, "R")

    # passives above the rows
    y = left_top + 1.0
    for name in ("xrlp", "xrc", "xct"):
        device = devices[name]
        if name.startswith("xr"):
            y += resistor(cell, wiring, library, device, name, left_x + 1.0, y, "L") + 2.5
        else:
            capacitor(cell, wiring, library, device, name, left_x + 5.0, y + 1.0, "L", -1, 1, 2.0, device["w"] - 2.0)
            y += device["w"] + 3.0
    left_top = y
    device = devices["xcc"]
    capacitor(cell, wiring, library, device, "xcc", right_x + 5.0, right_top + 2.0, "R", -1, -1, 2.0, device["w"] - 2.0)
    right_top += device["w"] + 4.0

    # large caps over the rows
    # Both bottom plates are quiet (INP is VCM in int1, and VSS), so they shield the rows from
    # the top plates. Via4 and TopVia1 to the plates stay beside the caps, never on the MIM.
    lower, upper = devices["xclp"], devices["xcn"]
    left_cap = left_x + 1.0
    right_cap = snap(right_vss + SUPPLY_TRUNK / 2 - 0.6 - upper["w"])
    if right_cap - 0.6 < left_cap + lower["w"] + 0.6 + 1.0:
        right_cap = snap(left_cap + lower["w"] + 2.2)
    capacitor(cell, wiring, library, lower, "xclp", left_cap, 3.0, "L", -1, -1, 8.0, 20.0)
    capacitor(cell, wiring, library, upper, "xcn", right_cap, 3.0, "R", 1, 1, 14.0, 30.0)
    cap_top = 3.0 + max(lower["w"], upper["w"]) + 1.0

    # ports on the left edge and bridges across the channel
    for index, net in enumerate(("IB", "CH", "CHB")):
        trunk = wiring.trunk_x[net, "L"]
        y = wiring.free_y(0.0, trunk, 1.0, snap(left_top * (0.35 + 0.1 * index)))
        wiring.metal4_run(net, "L", 0.0, y, 1.0)
        ports[net] = (0.0, y - 0.5, trunk, y + 0.5)
    for net in halves[0]:
        if net in halves[1]:
            x0, x1 = wiring.trunk_x[net, "L"], wiring.trunk_x[net, "R"]
            ys = wiring.landings.get((net, "L"), []) + wiring.landings.get((net, "R"), [])
            width = 2.0 if net in WIDE else 0.6
            y = wiring.free_y(x0, x1, width, min(ys) if ys else 5.0)
            wiring.metal4_run(net, "L", x1, y, width, far_side="R")

    # supply rails and their pads
    top = snap(max(left_top, right_top, cap_top) + 4.0)
    bottom = -4.0
    half = SUPPLY_TRUNK / 2
    cell.rect("Metal3", left_vss - half, bottom, left_vss + half, top)
    cell.rect("Metal3", vdd_x - half, 0.0, vdd_x + half, top)
    cell.rect("Metal3", right_vss - half, bottom, right_vss + half, max(right_top, cap_top))
    cell.rect("Metal4", left_vss - half, bottom, right_vss + half, bottom + 2.5)
    for rail in (left_vss, right_vss):
        drop(cell, rail, bottom + 1.25, "Metal3", "Metal4", SUPPLY_TRUNK, 2.5)
    for net, rail in (("VSS", left_vss), ("VDD", vdd_x)):
        drop(cell, rail, top - 2.0, "Metal3", "Metal4", SUPPLY_TRUNK, 4.0)
        ports[net] = (rail - half, top - 4.0, rail + half, top)

    # signal trunks and their pads
    for net in ("INP", "INN", "OUT"):
        wiring.landings[net, "L"].append(top - 1.0)
    # CH and CHB trunks span the same height, so that every run crossing under them couples
    # to both clock phases alike and the choppers see no net kick
    clock_ys = {side: wiring.landings.get(("CH", side), []) + wiring.landings.get(("CHB", side), []) for side in "LR"}
    for (net, side), ys in wiring.landings.items():
        if net not in SUPPLIES:
            if net in ("CH", "CHB"):
                ys = clock_ys[side]
            trunk, half = wiring.trunk_x[net, side], wiring.width(net) / 2
            cell.rect("Metal3", trunk - half, min(ys) - 0.4, trunk + half, max(ys) + 0.4)
    for net in ("INP", "INN", "OUT"):
        trunk = wiring.trunk_x[net, "L"]
        half = max(0.6, wiring.width(net) / 2)
        drop(cell, trunk, top - 1.0, "Metal3", "Metal4", wiring.width(net), 2.0)
        ports[net] = cell.rect("Metal4", trunk - half, top - 2.0, trunk + half, top)

    ports = {net: ("Metal4",) + tuple(snap(v) for v in ports[net]) for net in PORTS}
    if labels:
        for net, (layer, x0, y0, x1, y1) in ports.items():
            cell.pin(layer, x0, y0, x1, y1, net)
    return cell, ports


if __name__ == "__main__":
    library = new_library()
    cell, ports = draw_ota1(library, labels=True)
    path = sys.argv[1] if len(sys.argv) > 1 else "ota1.gds"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    x0, y0, x1, y1 = cell.bbox()
    print(f"ota1 {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for net, port in ports.items():
        print(net, port)
