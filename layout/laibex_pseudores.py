import sys

import sky130
from sky130 import LICON, LICON_PITCH, MCON, MCON_PITCH, NWELL_ENCLOSURE, nm, write

# DEVICE SIZES (um), as in circuits/laibex_pseudores.spice
WIDTH = 0.42
LENGTH = 2
ELEMENTS = 4

PORTS = ["a", "b", "well1", "well2", "well3", "well4", "vss"]


# RULES (nm)
DRAIN = 290                 # gives the schematic's ad of 0.1218 um^2
MIDDLE = 340                # shared source on the well
GATE_CONTACT = 300          # diffusion edge to gate licon
ENDCAP = 130
TAP = 410
TAP_SPACE = 270             # diffusion to tap
IMPLANT = 125
WELL_SPACE = 1270
SUBSTRATE_TAP = 840         # diffusion bottom to the vss strip
PAD = 370                   # met1 port pads


class Shapes(sky130.Shapes):
    def contact(self, x, y):
        """licon, li landing and mcon stacked at one place."""
        self.cut("licon", LICON, x, y)
        self.cut("mcon", MCON, x, y)


# ELEMENT
def element(shapes, x, width, length):
    """Two back-to-back pfets in one n-well, left drain at x. The middle diffusion is the
    common source, tied to an n-tap above it. Each gate is tied to its outer drain in li
    below the row. Returns the x of the two outer drain columns and of the well tap."""
    gate_a = x + DRAIN
    middle = gate_a + length
    gate_b = middle + MIDDLE
    right = gate_b + length + DRAIN
    shapes.box("diff", x, 0, right, width)
    licon_y = width // 2

    # GATES
    near, far = -GATE_CONTACT, -(GATE_CONTACT + LICON)
    for left in (gate_a, gate_b):
        shapes.box("poly", left, far - 80, left + length, width + ENDCAP)
        count = max(1, (length - 160 - LICON) // LICON_PITCH + 1)
        first = left + (length - (count - 1) * LICON_PITCH - LICON) // 2
        last = first + (count - 1) * LICON_PITCH + LICON
        for n in range(count):
            shapes.box("licon", first + n * LICON_PITCH, far, first + n * LICON_PITCH + LICON, near)
        shapes.box("npc", first - 100, far - 100, last + 100, near + 100)

    # DRAINS AND GATE TIES
    columns = (x + DRAIN // 2, right - DRAIN // 2)
    for column, (x1, x2) in zip(columns, ((columns[0] - 85, gate_a + length - 155), (gate_b + 155, columns[1] + 85))):
        shapes.cut("licon", LICON, column, licon_y)
        shapes.box("li", column - 85, far - 10, column + 85, licon_y + 165)
        shapes.box("li", x1, far - 10, x2, near + 10)

    # WELL TAP
    centre = middle + MIDDLE // 2
    tap_bottom = width + TAP_SPACE
    tap_centre = tap_bottom + TAP // 2
    shapes.box("tap", centre - 290, tap_bottom, centre + 290, tap_bottom + TAP)
    shapes.cut("licon", LICON, centre, licon_y)
    shapes.contact(centre, tap_centre)
    shapes.box("li", centre - 85, licon_y - 165, centre + 85, tap_centre + 165)
    shapes.box("met1", centre - PAD // 2, tap_centre - PAD // 2, centre + PAD // 2, tap_centre + PAD // 2)

    # IMPLANTS AND WELL
    split = (width + tap_bottom) // 2
    shapes.box("psdm", x - IMPLANT, -IMPLANT, right + IMPLANT, split)
    shapes.box("nsdm", centre - 290 - IMPLANT, split, centre + 290 + IMPLANT, tap_bottom + TAP + IMPLANT)
    shapes.box("nwell", x - NWELL_ENCLOSURE, -NWELL_ENCLOSURE, right + NWELL_ENCLOSURE,
               tap_bottom + TAP + NWELL_ENCLOSURE)
    return columns, (centre, tap_centre), right


def build():
    shapes = Shapes()
    width, length = nm(WIDTH), nm(LENGTH)
    labels = []
    x, previous = 0, None
    gate_y = -(GATE_CONTACT + LICON // 2)
    for index in range(ELEMENTS):
        columns, well, right = element(shapes, x, width, length)
        labels.append((f"well{index + 1}", "met1", *well))
        if previous is not None:
            # Series node: join the previous right drain to this left drain in li.
            shapes.box("li", previous - 85, gate_y - 95, columns[0] + 85, gate_y + 95)
        else:
            left_end = columns[0]
        previous = columns[1]
        x = right + 2 * NWELL_ENCLOSURE + WELL_SPACE
    right_end = previous
    row_right = x - 2 * NWELL_ENCLOSURE - WELL_SPACE

    # STRING ENDS
    for net, column, outward in (("a", left_end, -1), ("b", right_end, 1)):
        pad = column + outward * 420
        shapes.box("li", min(column, pad) - 85, gate_y - 95, max(column, pad) + 85, gate_y + 95)
        shapes.cut("mcon", MCON, pad, gate_y)
        shapes.box("met1", pad - PAD // 2, gate_y - PAD // 2, pad + PAD // 2, gate_y + PAD // 2)
        labels.append((net, "met1", pad, gate_y))

    # SUBSTRATE TAP
    low, high = -SUBSTRATE_TAP - TAP, -SUBSTRATE_TAP
    x1, x2 = left_end - 420 - PAD // 2, right_end + 420 + PAD // 2
    for layer in ("tap", "li", "met1"):
        shapes.box(layer, x1, low, x2, high)
    for n in range((x2 - x1 - 240 - LICON) // MCON_PITCH + 1):
        shapes.contact(x1 + 120 + LICON // 2 + n * MCON_PITCH, (low + high) // 2)
    shapes.box("psdm", x1 - IMPLANT, low - IMPLANT, x2 + IMPLANT, high + IMPLANT)
    labels.append(("vss", "met1", (x1 + x2) // 2, (low + high) // 2))
    assert row_right > 0
    return shapes, labels


def main(path):
    shapes, labels = build()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_pseudores", shapes.boxes, labels)
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    print(f"laibex_pseudores: {(x2 - x1) / 1000:.2f} x {(y2 - y1) / 1000:.2f} um, "
          f"{(x2 - x1) * (y2 - y1) / 1e6:.0f} um^2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/laibex_pseudores.gds")
