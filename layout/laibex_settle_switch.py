import sys

from sky130 import LICON, MCON, NWELL_ENCLOSURE, nm, write

# DEVICE SIZES (um), as in circuits/laibex_settle_switch.spice
SWITCH_LENGTH = 0.35        # XM1, pfet_01v8_lvt
INVERTER_LENGTH = 0.5       # XM2, XM3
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
ROW_GAP = 1080              # n diffusion top to p diffusion bottom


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
    width = nm(WIDTH)
    switch, inverter = nm(SWITCH_LENGTH), nm(INVERTER_LENGTH)
    low = 0                                  # nfet row
    high = width + ROW_GAP                   # pfet row
    contact = width + ROW_GAP // 2           # gate contacts between the rows

    # SWITCH IN ITS OWN WELL ON HOLD
    (a, hold), centre = mos(shapes, 0, high, switch, "psdm")
    gate(shapes, centre, switch, contact - 250, high + width + ENDCAP, contact)
    switch_gate = (centre, contact)
    well_tap = tap(shapes, hold - TAP // 2, high + width + TAP_SPACE, "nsdm")
    li_line(shapes, hold, high + width // 2, *well_tap)
    shapes.pad(a, high + width // 2)
    shapes.pad(hold, high + width // 2)
    labels += [("a", "met1", a, high + width // 2), ("hold", "met1", hold, high + width // 2)]
    right = max(2 * DRAIN + switch, well_tap[0] + TAP // 2)
    top = well_tap[1] + width // 2
    shapes.box("nwell", -NWELL_ENCLOSURE, high - NWELL_ENCLOSURE, right + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)
    shapes.box("lvtn", -180, high - 180, 2 * DRAIN + switch + 180, high + width + 180)

    # INVERTER IN A VDD WELL
    x = right + 2 * NWELL_ENCLOSURE + WELL_SPACE
    (p_out, p_supply), centre = mos(shapes, x, high, inverter, "psdm")
    (n_out, n_supply), _ = mos(shapes, x, low, inverter, "nsdm")
    gate(shapes, centre, inverter, low - ENDCAP, high + width + ENDCAP, contact)
    li_line(shapes, n_out, low + width // 2, p_out, high + width // 2)
    shapes.box("li", switch_gate[0] - 85, contact - 85, n_out + 85, contact + 85)
    shapes.pad(centre, contact)
    labels.append(("settle", "met1", centre, contact))
    tap_x = x + 2 * DRAIN + inverter + TAP_SPACE
    n_tap = tap(shapes, tap_x, high, "nsdm")
    p_tap = tap(shapes, tap_x, low, "psdm")
    li_line(shapes, p_supply, high + width // 2, *n_tap)
    li_line(shapes, n_supply, low + width // 2, *p_tap)
    shapes.pad(*n_tap)
    shapes.pad(*p_tap)
    labels += [("vdd", "met1", *n_tap), ("vss", "met1", *p_tap)]
    shapes.box("nwell", x - NWELL_ENCLOSURE, high - NWELL_ENCLOSURE, tap_x + TAP + NWELL_ENCLOSURE,
               high - NWELL_ENCLOSURE + WELL_WIDTH)
    return shapes, labels


def main(path):
    shapes, labels = build()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_settle_switch", shapes.boxes, labels)
    print(f"laibex_settle_switch: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.1f} um^2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/laibex_settle_switch.gds")
