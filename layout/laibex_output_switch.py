import sys

from sky130 import LICON, MCON, NWELL_ENCLOSURE, nm, write

# DEVICE SIZES (um), as in circuits/laibex_output_switch.spice
LENGTH = 0.5                # every device
WIDTH = 0.42

PORTS = ["a", "hold", "settle", "vdd", "vss"]


# RULES (nm)
DRAIN = 290                 # gives the schematic's ad of 0.1218 um^2
ENDCAP = 130
GATE_CONTACT = 400          # diffusion edge to the middle of a gate licon
TAP = 410
TAP_SPACE = 270
IMPLANT = 125
WELL_SPACE = 1270
WELL_WIDTH = 840
PAD = (260, 420)            # met1 pad over one licon, above the 0.083 um^2 minimum
ROW_GAP = 1700              # room for two gate contacts between the rows
COLUMN_GAP = 500


class Shapes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, size, x, y):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pad(self, x, y):
        """mcon and met1 pad over li at one place."""
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.cut("mcon", MCON, x, y)
        self.box("met1", x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)


def mos(shapes, x, y, length, implant):
    """One finger, diffusion from (x, y). Returns the source and drain columns and the gate's middle."""
    width = nm(WIDTH)
    right = x + 2 * DRAIN + length
    shapes.box("diff", x, y, right, y + width)
    shapes.box(implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    columns = (x + DRAIN // 2, right - DRAIN // 2)
    for column in columns:
        shapes.cut("licon", LICON, column, y + width // 2)
    return columns, x + DRAIN + length // 2


def gate(shapes, centre, length, y1, y2, contact):
    """Gate poly from y1 to y2 with a licon, li and npc at height contact."""
    shapes.box("poly", centre - length // 2, y1, centre + length // 2, y2)
    shapes.cut("licon", LICON, centre, contact)
    shapes.box("li", centre - 85, contact - 165, centre + 85, contact + 165)
    shapes.box("npc", centre - 185, contact - 185, centre + 185, contact + 185)


def tap(shapes, x, y, implant):
    """A tap of one licon, diffusion from (x, y); returns its middle."""
    shapes.box("tap", x, y, x + TAP, y + nm(WIDTH))
    shapes.box(implant, x - IMPLANT, y - IMPLANT, x + TAP + IMPLANT, y + nm(WIDTH) + IMPLANT)
    middle = (x + TAP // 2, y + nm(WIDTH) // 2)
    shapes.cut("licon", LICON, *middle)
    return middle


def li_line(shapes, x1, y1, x2, y2):
    """li of 0.17 um between two licon middles on one axis, 0.08 um past each licon along it."""
    along, across = (165, 85) if y1 == y2 else (85, 165)
    shapes.box("li", min(x1, x2) - along, min(y1, y2) - across, max(x1, x2) + along, max(y1, y2) + across)


def build():
    shapes = Shapes()
    labels = []
    width, length = nm(WIDTH), nm(LENGTH)
    low, high = 0, width + ROW_GAP
    lower = width + 400                      # contact of the nfet gate
    upper = high - 400                       # contact of the pfet gate
    row = 2 * DRAIN + length

    # TRANSMISSION GATE
    (a, hold), centre = mos(shapes, 0, low, length, "nsdm")
    mos(shapes, 0, high, length, "psdm")
    gate(shapes, centre, length, low - ENDCAP, lower + 165, lower)
    gate(shapes, centre, length, upper - 165, high + width + ENDCAP, upper)
    li_line(shapes, a, low + width // 2, a, high + width // 2)
    li_line(shapes, hold, low + width // 2, hold, high + width // 2)
    shapes.pad(a, low + width // 2)
    shapes.pad(hold, high + width // 2)
    labels += [("a", "met1", a, low + width // 2), ("hold", "met1", hold, high + width // 2)]
    n_gate, p_gate = (centre, lower), (centre, upper)

    # INVERTER
    x = row + COLUMN_GAP
    (p_out, p_supply), centre = mos(shapes, x, high, length, "psdm")
    (n_out, n_supply), _ = mos(shapes, x, low, length, "nsdm")
    gate(shapes, centre, length, low - ENDCAP, high + width + ENDCAP, lower)
    li_line(shapes, n_out, low + width // 2, p_out, high + width // 2)
    # one implant across the gap between the columns
    shapes.box("nsdm", row, low - IMPLANT, x, low + width + IMPLANT)
    shapes.box("psdm", row, high - IMPLANT, x, high + width + IMPLANT)

    # SETTLE AND ITS COMPLEMENT ON MET1
    for point in (n_gate, (centre, lower), p_gate, (n_out, upper)):
        shapes.pad(*point)
    shapes.box("met1", n_gate[0] - 130, lower - 145, centre + 130, lower + 145)
    shapes.box("met1", p_gate[0] - 130, upper - 145, n_out + 130, upper + 145)
    labels.append(("settle", "met1", centre, lower))

    # TAPS AND WELL
    tap_x = x + row + TAP_SPACE
    n_tap = tap(shapes, tap_x, high, "nsdm")
    p_tap = tap(shapes, tap_x, low, "psdm")
    li_line(shapes, p_supply, high + width // 2, *n_tap)
    li_line(shapes, n_supply, low + width // 2, *p_tap)
    shapes.pad(*n_tap)
    shapes.pad(*p_tap)
    labels += [("vdd", "met1", *n_tap), ("vss", "met1", *p_tap)]
    shapes.box("nwell", -NWELL_ENCLOSURE, high - NWELL_ENCLOSURE, tap_x + TAP + NWELL_ENCLOSURE,
               high - NWELL_ENCLOSURE + WELL_WIDTH)
    return shapes, labels


def main(path):
    shapes, labels = build()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_output_switch", shapes.boxes, labels)
    print(f"laibex_output_switch: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.1f} um^2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/laibex_output_switch.gds")
