import sys

from layout.common import Cell, new_library
from layout.feedback import draw_feedback
from layout.ota1 import draw_ota1

CHANNEL = 14.0      # height of the wiring channel between the op-amp and the feedback network
SUPPLY = 2.0        # width of the supply tracks

# channel tracks from the op-amp's top edge upwards: net, width, op-amp port
TRACKS = [("VSS", SUPPLY, "VSS"), ("VCM", 0.6, "INP"), ("S1", 0.6, "INN"), ("OUT1", 1.0, "OUT"), ("VDD", SUPPLY, "VDD")]


def raised(port, dy):
    layer, x0, y0, x1, y1 = port
    return layer, x0, y0 + dy, x1, y1 + dy


def draw_int1(library, labels=True):
    ota, ota_ports = draw_ota1(library)
    feedback, feedback_ports = draw_feedback(library)
    cell = Cell(library, "int1")

    # placement
    (_, _), (ota_right, ota_top) = ota.cell.bounding_box()
    (fb_left, fb_bottom), _ = feedback.cell.bounding_box()
    fy = ota_top + CHANNEL - fb_bottom
    cell.place(ota, 0, 0)
    cell.place(feedback, 0, fy)
    feedback_ports = {net: raised(port, fy) for net, port in feedback_ports.items()}

    # channel tracks, Metal3 across, Metal4 drops from both sides
    y = ota_top + 1.5
    for net, width, ota_net in TRACKS:
        centre = y + width / 2
        ends = (ota_ports[ota_net], feedback_ports[net])
        if net in ("VDD", "VSS"):
            left, right = fb_left, ota_right
        else:
            left = min(end[1] for end in ends)
            right = max(end[3] for end in ends)
        cell.rect("Metal3", left, centre - width / 2, right, centre + width / 2)
        for layer, x0, y0, x1, y1 in ends:
            drop_width = x1 - x0
            cell.rect("Metal4", x0, min(y0, centre - width / 2), x1, max(y1, centre + width / 2))
            columns = max(1, int((drop_width - 0.2) / 0.41))
            rows = max(1, int((width - 0.2) / 0.41))
            cell.via((x0 + x1) / 2, centre, "Metal3", "Metal4", columns=columns, rows=rows)
        y += width + 1.2

    # ports
    if labels:
        for net, (layer, x0, y0, x1, y1) in feedback_ports.items():
            cell.pin(layer, x0, y0, x1, y1, net)
        for net in ("IB", "CH", "CHB"):
            layer, x0, y0, x1, y1 = ota_ports[net]
            cell.pin(layer, x0, y0, x0 + 2.0, y1, net)
    return cell


if __name__ == "__main__":
    library = new_library()
    cell = draw_int1(library)
    library.write_gds(sys.argv[1])
    x0, y0, x1, y1 = cell.bbox()
    print(f"int1 {x1 - x0:.2f} x {y1 - y0:.2f} um")
