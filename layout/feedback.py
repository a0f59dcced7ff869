import sys
from pathlib import Path

from layout.common import Cell, kit_device, mos_row, new_library, number, snap, tap

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "int1.spice"

TRACK = 0.9              # pitch of the Metal2 tracks above and below the array
COLUMN_GAP = 1.4         # between two gate paths
CHANNEL = 0.8            # between the Metal4 risers on the right
# Every path has its two units mirrored about Rin. The F ends (b units) are spread over the
# array in path order, so every gate path sits over its own F end.
ARRAY = ["dummy", "xrf3a", "xrf0b", "xrf2a", "xrf1b", "xrin", "xrf1a", "xrf2b", "xrf0a", "xrf3b", "dummy"]


# NETLIST
def read_netlist(path=None):
    """Instances of the subcircuit: name -> (nets, model, parameters in SI units)."""
    elements = {}
    for line in Path(path or NETLIST).read_text().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=") for word in words[1:] if "=" in word)
        elements[words[0].lower()] = (nets[:-1], nets[-1], {key: number(v) for key, v in parameters.items()})
    return elements


def expected_nets():
    nets = {"xrin": ["VIN", "S1", "VSS"], "xc1": ["S1", "OUT1"], "xcd": ["VCM", "VSS"]}
    for k in range(4):
        nets[f"xrf{k}a"] = ["S1", f"M{k}", "VSS"]
        nets[f"xrf{k}b"] = [f"M{k}", f"F{k}", "VSS"]
        nets[f"xgn{k}"] = [f"F{k}", f"W{k}", f"D{k}", "VSS"]
        nets[f"xgp{k}"] = [f"F{k}", f"WB{k}", f"D{k}", "VDD"]
        nets[f"xrn{k}"] = [f"F{k}", f"WB{k}", "VCM", "VSS"]
        nets[f"xrp{k}"] = [f"F{k}", f"W{k}", "VCM", "VDD"]
    return nets


def check_netlist(elements):
    drawn = expected_nets()
    present = {name: nets for name, (nets, _, _) in elements.items() if name != "xota"}
    undrawn = sorted(set(present) - set(drawn))
    if undrawn:
        raise ValueError(f"{Path(NETLIST).name}: no drawing for {', '.join(undrawn)}")
    for name, nets in drawn.items():
        if present.get(name) != nets:
            raise ValueError(f"{Path(NETLIST).name}: {name} is {present.get(name)}, the drawing has {nets}")


def mos_size(elements, name):
    """Finger width, length (um) and finger count of one MOS."""
    parameters = elements[name][2]
    ng = int(parameters.get("ng", 1))
    return snap(parameters["w"] * 1e6 / ng), snap(parameters["l"] * 1e6), ng


# HELPERS
def fingers(outer, gate, inner, count):
    pattern = [outer]
    for index in range(count):
        pattern += [gate, inner if index % 2 == 0 else outer]
    return pattern


def via2(cell, x, y):
    cell.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tracks(rows, nets):
    """Two Metal3 x positions that land on the given straps of every row, as far apart as they fit."""
    choices = []
    for net in nets:
        low = max(row.straps[net][0] for row in rows) + 0.16
        high = min(row.straps[net][1] for row in rows) - 0.16
        assert low <= high, f"straps of {net} do not overlap"
        choices.append((low, (low + high) / 2, high))
    first, second = max(((a, b) for a in choices[0] for b in choices[1]), key=lambda pair: abs(pair[0] - pair[1]))
    assert abs(first - second) >= 0.6, f"{nets} too close"
    return snap(first), snap(second)


def bar_to(cell, row, net, x):
    """Stretch a Metal1 gate bar sideways to x and stack up to Metal3 there."""
    x0, x1, y = row.gates[net]
    cell.rect("Metal1", min(x0, x - 0.2), y - 0.13, max(x1, x + 0.2), y + 0.13)
    cell.via(x, y, "Metal1", "Metal3")
    return y


def resistor(cell, device, x, y, width, length):
    """One rppd unit with its body from y to y + length; returns its centre x and end bar heights."""
    cell.place(device, x, y)
    return snap(x + width / 2), snap(y - 0.28), snap(y + length + 0.28)


def gate_path(cell, k, x, y_nmos, y_pmos, sizes):
    """Driver pair (left) and VCM return pair (right) of one path; returns its Metal3 and bar positions."""
    f, w, wb, d = f"F{k}", f"W{k}", f"WB{k}", f"D{k}"
    finger, length, count = sizes[f"xgp{k}"]
    gp = mos_row(cell, x, y_pmos, "pmos", finger, length, fingers(d, wb, f, count))
    finger, length, count = sizes[f"xgn{k}"]
    gn = mos_row(cell, x, y_nmos, "nmos", finger, length, fingers(d, w, f, count))
    driver_right = max(gp.box[2], gn.box[2])
    x_w = snap(driver_right + 0.6)
    x_wb = snap(x_w + 1.0)
    x_return = snap(x_wb + 0.6)
    finger, length, count = sizes[f"xrp{k}"]
    rp = mos_row(cell, x_return, y_pmos, "pmos", finger, length, fingers("VCM", w, f, count), gate_side={w: "bottom"})
    finger, length, count = sizes[f"xrn{k}"]
    rn = mos_row(cell, x_return, y_nmos, "nmos", finger, length, fingers("VCM", wb, f, count))

    # drain and F risers on the driver pair
    x_d, x_fd = tracks([gp, gn], [d, f])
    for row in (gp, gn):
        via2(cell, x_d, row.straps[d][2])
        via2(cell, x_fd, row.straps[f][2])

    # F and VCM risers on the return pair
    x_vcm, x_fr = tracks([rp, rn], ["VCM", f])
    for row in (rp, rn):
        via2(cell, x_vcm, row.straps["VCM"][2])
        via2(cell, x_fr, row.straps[f][2])
    cell.vwire("Metal3", x_vcm, rn.straps["VCM"][2], rp.straps["VCM"][2])

    # gate bars to the W and WB risers between the pairs
    w_low = min(bar_to(cell, gn, w, x_w), bar_to(cell, rp, w, x_w))
    wb_low = min(bar_to(cell, gp, wb, x_wb), bar_to(cell, rn, wb, x_wb))
    return {
        "d": (x_d, gn.straps[d][2]), "w": (x_w, w_low), "wb": (x_wb, wb_low),
        "fd": (x_fd, gp.straps[f][2]), "fr": (x_fr, rp.straps[f][2]), "vcm": x_vcm,
        "right": max(rp.box[2], rn.box[2]), "return_middle": (x_return + max(rp.box[2], rn.box[2])) / 2,
        "channel_middle": (x_w + x_wb) / 2,
    }


def cap_tap(cell, x, y, top):
    """Stack from a Metal4 riser up to a MIM plate's Metal5 (or TopMetal1) beside the cap."""
    cell.via(x, y, "Metal4", top, columns=2, rows=3)


# FEEDBACK CELL
def draw_feedback(library, labels=False):
    elements = read_netlist()
    check_netlist(elements)
    cell = Cell(library, "feedback")
    drawn_kit = {}

    def kit(name, parameters):
        key = (name,) + tuple(sorted(parameters.items()))  # one PCell per size
        if key not in drawn_kit:
            drawn_kit[key] = kit_device(library, name, f"feedback_{name}{len(drawn_kit)}", **parameters)
        return drawn_kit[key]

    sizes = {name: mos_size(elements, name) for name, (_, model, _) in elements.items() if "mos" in model}

    # RESISTOR ARRAY
    lengths = {name: elements[name][2]["l"] * 1e6 for name in ARRAY if name != "dummy"}
    lengths["dummy"] = lengths["xrf0a"]
    body = max(lengths.values())
    width = elements["xrf0a"][2]["w"] * 1e6
    assert all(elements[name][2]["w"] * 1e6 == width for name in ARRAY if name != "dummy"), "units differ in width"
    pitch = snap(width + 1.0)
    ends = {}
    for index, name in enumerate(ARRAY):
        source = elements["xrf0a" if name == "dummy" else name][2]
        device = kit("rppd", {"w": source["w"], "l": source["l"], "b": int(source.get("b", 0))})
        offset = snap((body - lengths[name]) / 2)
        ends[index] = resistor(cell, device, index * pitch, offset, width, lengths[name])
    edge = (len(ARRAY) - 1) * pitch + width
    left = (-1.6, -0.8)
    right = (edge + 0.8, edge + 1.6)
    y_vss = -1.3 - 4 * TRACK
    y_vin = -1.3 - 5 * TRACK
    for x0, x1 in (left, right):
        tap(cell, x0, y_vss - 0.5, x1, body + 0.6, "ptap")
        cell.via((x0 + x1) / 2, y_vss, "Metal1", "Metal2")

    # dummies tied to the side taps
    for index, (x0, x1) in ((0, left), (len(ARRAY) - 1, right)):
        centre, bottom, top = ends[index]
        for y in (bottom, top):
            cell.rect("Metal1", min(centre, x0 + 0.4), y - 0.15, max(centre, x1 - 0.4), y + 0.15)

    # M nodes joined under the array, nested about Rin
    middle = ARRAY.index("xrin")
    for k in range(4):
        y = -1.3 - (abs(ARRAY.index(f"xrf{k}a") - middle) - 1) * TRACK
        a, b = ends[ARRAY.index(f"xrf{k}a")], ends[ARRAY.index(f"xrf{k}b")]
        for centre, bottom, _ in (a, b):
            cell.vwire("Metal1", centre, bottom, y, 0.6)
            cell.via(centre, y, "Metal1", "Metal2")
        cell.hwire("Metal2", a[0], b[0], y, 0.4)

    # VIN down from the centre unit
    centre, bottom, _ = ends[middle]
    cell.vwire("Metal1", centre, bottom, y_vin, 0.6)
    cell.via(centre, y_vin, "Metal1", "Metal4", columns=2, rows=2)
    x_vin = centre

    # S1 and F tracks over the array
    y_s1 = body + 1.3
    y_f = [body + 1.3 + (k + 1) * TRACK for k in range(4)]
    for index, name in enumerate(ARRAY):
        if name == "dummy":
            continue
        centre, _, top = ends[index]
        y = y_s1 if name.endswith("a") or name == "xrin" else y_f[int(name[3])]
        cell.vwire("Metal1", centre, top, y, 0.6)
        cell.via(centre, y, "Metal1", "Metal2", columns=2 if y == y_s1 else 1)

    # GATE PATHS
    gate_x = left[0]
    y_tap = y_f[3] + 0.8
    y_nmos = snap(y_tap + 0.8 + 1.0)
    nmos_finger = max(sizes[f"x{kind}{k}"][0] for kind in ("gn", "rn") for k in range(4))
    pmos_finger = max(sizes[f"x{kind}{k}"][0] for kind in ("gp", "rp") for k in range(4))
    y_pmos = snap(y_nmos + nmos_finger + 2.5)
    y_vcm = snap(y_nmos + nmos_finger + 1.25)
    y_ntap = snap(y_pmos + pmos_finger + 0.9)
    y_pad = snap(y_ntap + 1.0 + 0.8)
    paths = []
    x = gate_x
    for k in range(4):
        path = gate_path(cell, k, x, y_nmos, y_pmos, sizes)
        paths.append(path)
        x = snap(path["right"] + COLUMN_GAP)
    gate_right = paths[-1]["right"]
    cell.rect("NWell", gate_x - 0.5, y_pmos - 1.31, gate_right + 0.5, y_ntap + 1.0 + 0.31)
    tap(cell, gate_x, y_tap, gate_right, y_tap + 0.8, "ptap")
    tap(cell, gate_x, y_ntap, gate_right, y_ntap + 1.0, "ntap")

    # risers, pads on the top edge, F down to its unit
    ports = {}
    top_pads = []
    for k, path in enumerate(paths):
        for net, key in ((f"D{k}", "d"), (f"W{k}", "w"), (f"WB{k}", "wb")):
            x, y = path[key]
            cell.vwire("Metal3", x, y, y_pad)
            cell.via(x, y_pad, "Metal3", "Metal4")
            top_pads.append((net, x))
        unit = ends[ARRAY.index(f"xrf{k}b")][0]
        for key in ("fd", "fr"):
            x, y = path[key]
            cell.vwire("Metal3", x, y, y_f[k])
            cell.via(x, y_f[k], "Metal2", "Metal3")
        xs = [path["fd"][0], path["fr"][0], unit]
        cell.hwire("Metal2", min(xs), max(xs), y_f[k], 0.4)
        cell.via(path["vcm"], y_vcm, "Metal3", "Metal4")

    # supply stacks on the taps
    for k, path in enumerate(paths):
        cell.via(path["return_middle"], y_ntap + 0.5, "Metal1", "Metal4")
        cell.via(path["channel_middle"], y_tap + 0.4, "Metal1", "Metal4")
        if k:
            between = snap(paths[k - 1]["right"] + COLUMN_GAP / 2)
            cell.via(between, y_ntap + 0.5, "Metal1", "Metal4")
            cell.via(between, y_tap + 0.4, "Metal1", "Metal4")

    # RISERS ON THE RIGHT
    x = max(gate_right, right[1]) + 1.5
    risers = {}
    for net, size in (("S1", 1.0), ("VSS", 2.0), ("VCM", 1.2), ("VDD", 2.0), ("OUT1", 1.2)):
        risers[net] = (snap(x), snap(x + size))
        x += size + CHANNEL
    column = {net: (x0 + x1) / 2 for net, (x0, x1) in risers.items()}
    s1_left = min(ends[index][0] for index, name in enumerate(ARRAY) if name.endswith("a") or name == "xrin")
    cell.hwire("Metal2", s1_left, column["S1"], y_s1, 0.5)
    cell.via(column["S1"], y_s1, "Metal2", "Metal4", columns=2)
    cell.hwire("Metal2", left[0] + 0.4, column["VSS"], y_vss, 0.6)
    cell.via(column["VSS"], y_vss, "Metal2", "Metal4", columns=3)
    cell.hwire("Metal4", gate_x, column["VSS"], y_tap + 0.4, 0.8)
    cell.hwire("Metal4", paths[0]["vcm"], column["VCM"], y_vcm, 0.8)
    cell.hwire("Metal4", gate_x, column["VDD"], y_ntap + 0.5, 1.0)
    tops = {"S1": y_s1, "VSS": y_tap + 0.4, "VCM": y_vcm, "VDD": y_ntap + 0.5}

    # CAPACITORS
    x_cap = snap(x + 2.5)
    c1 = elements["xc1"][2]
    cd = elements["xcd"][2]
    c1_length, cd_length = c1["l"] * 1e6, cd["l"] * 1e6
    y_c1 = snap(y_s1 - 2.0 - c1_length)
    y_cd = snap(y_c1 - 3.0 - cd_length)
    cell.place(kit("cmim", {"w": c1["w"], "l": c1["l"]}), x_cap, y_c1)
    cell.place(kit("cmim", {"w": cd["w"], "l": cd["l"]}), x_cap, y_cd)

    # C1 top plate to S1, bottom plate to OUT1
    y = snap(y_c1 + 0.75 * c1_length)
    cell.rect("TopMetal1", column["S1"] - 1.0, y - 1.5, x_cap + 2.0, y + 1.5)
    cap_tap(cell, column["S1"], y, "TopMetal1")
    tops["OUT1"] = snap(y_c1 + 0.25 * c1_length)
    cell.rect("Metal5", column["OUT1"] - 1.0, tops["OUT1"] - 1.5, x_cap, tops["OUT1"] + 1.5)
    cap_tap(cell, column["OUT1"], tops["OUT1"], "Metal5")

    # decoupling top plate to VCM, bottom plate to VSS
    y = snap(y_cd + 0.75 * cd_length)
    cell.rect("TopMetal1", column["VCM"] - 1.0, y - 1.5, x_cap + 2.0, y + 1.5)
    cap_tap(cell, column["VCM"], y, "TopMetal1")
    y = snap(y_cd + 0.25 * cd_length)
    cell.rect("Metal5", column["VSS"] - 1.2, y - 1.5, x_cap, y + 1.5)
    cap_tap(cell, column["VSS"], y, "Metal5")

    # PORTS
    # The side pads stand 1 um proud of everything else to leave the edges clear for abutment.
    x0, y0, _, _ = cell.bbox()
    ports["VIN"] = cell.rect("Metal4", x0 - 1.0, y_vin - 0.5, x_vin, y_vin + 0.5)
    x0, y0, _, _ = cell.bbox()
    y0 = snap(y0 - 1.0)
    for net, (x_left, x_right) in risers.items():
        cell.rect("Metal4", x_left, y0, x_right, tops[net])
        ports[net] = (x_left, y0, x_right, snap(y0 + 2.0))
    y_top = snap(y_pad + 0.8)
    for net, x in top_pads:
        ports[net] = cell.rect("Metal4", x - 0.3, y_pad - 0.3, x + 0.3, y_top)
    x0, y0, x1, y1 = cell.bbox()
    assert abs(y1 - y_top) < 1e-6, "a shape sits above the top pads"
    ports["VIN"] = (x0, ports["VIN"][1], snap(x0 + 2.0), ports["VIN"][3])

    ports = {net: ("Metal4",) + tuple(box) for net, box in ports.items()}
    if labels:
        for net, (layer, *box) in ports.items():
            cell.pin(layer, *box, net)
    return cell, ports


if __name__ == "__main__":
    library = new_library()
    cell, ports = draw_feedback(library, labels=True)
    library.write_gds(sys.argv[1])
    x0, y0, x1, y1 = cell.bbox()
    print(f"feedback {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for net, port in ports.items():
        print(net, port)
