import sys

import klayout.db as db
from sky130 import LICON, LICON_PITCH, MCON, MCON_PITCH, VIA1, VIA2, VIA3, write

# FLOORPLAN
# One letter a 10 x 10 um unit, top row first, as in circuits/laibex_cap_array.spice:
# P is C1p (sum_p over inp), N is C1n (sum_n over inn), A is C2p (sum_p over vcm),
# B is C2n (sum_n over out), D a dummy with both plates on vss.
# P and N are a checkerboard, and the two dummies in the middle row keep their
# centroids on the centre of the array. Mirrored about the vertical centre line,
# or turned by 180 degrees, the floorplan maps P onto N and A onto B.
FLOORPLAN = """
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNDNPBANPDPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
NPNPNPNPNPNP
PNPNPNPNPNPN
"""
ROWS = FLOORPLAN.split()[::-1]
UNITS = {"P": ("sum_p", "inp"), "N": ("sum_n", "inn"), "A": ("sum_p", "vcm"), "B": ("sum_n", "out"),
         "D": ("vss", "vss")}
PORTS = ["inp", "inn", "sum_p", "sum_n", "out", "vcm", "vss"]
SWAP = {"sum_p": "sum_n", "sum_n": "sum_p", "inp": "inn", "inn": "inp", "vcm": "out", "out": "vcm",
        "vss": "vss"}


# RULES (nm)
UNIT = 10000
COLUMN_GAP = 1600           # bottom plates of two nets 1.2 um apart
CENTRE_GAP = 3200           # room for the vcm and out lines on met3, 1.4 um from each unit
ROW_GAP = 1900              # a tab and a bus either side, each 1.34 um from the next unit
PLATE = 140                 # met3 around capm
TOP_INSET = 400             # met4 top plate inside capm
TAB = 1000
TAB_DEPTH = 435             # bottom-plate tab beyond capm, with a cut 0.15 um from it
CUT_NEAR = 150
BUS_NEAR = 65               # met2 bus edges from the capm edge
RISER_NEAR = 85             # met4 over a tab's via3, from the capm edge
LINE = 300                  # met4 along the middle of a gap
CENTRE_LINE = 400           # vcm and out on met3 down the centre gap
STRIPE = 1600               # met5 over each half of a column, at its minimum width
STRIPE_NEAR = 1600          # from the unit's edge
VIA3_PITCH = 1000
VIA4 = 800
VIA4_PITCH = 1800
SPINE = 1000                # inp and inn spines, met2 under met3
SPINE_GAP = 1500            # spine to the capm of the side dummies
BRIDGE = 2000               # met4 between dummies
TAP_GAP = 1000              # substrate ring outside everything else
TAP_RING = 600


class Shapes:
    """Boxes in nm, each with the net it carries."""

    def __init__(self):
        self.boxes = []     # (layer, net, x1, y1, x2, y2)

    def box(self, layer, net, x1, y1, x2, y2):
        self.boxes.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, net, size, pitch, x1, y1, x2, y2):
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        left = (x1 + x2 - (columns - 1) * pitch - size) // 10 * 5
        bottom = (y1 + y2 - (rows - 1) * pitch - size) // 10 * 5
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, net, x, y, x + size, y + size)


def unit_origin(row, column):
    x = column * (UNIT + COLUMN_GAP)
    if column >= len(ROWS[0]) // 2:
        x += CENTRE_GAP - COLUMN_GAP
    return x, row * (UNIT + ROW_GAP)


# UNIT
def unit(shapes, row, column, top, bottom):
    """capm over its met3 plate, met4 top plate on a via3 array."""
    x, y = unit_origin(row, column)
    shapes.box("capm", top, x, y, x + UNIT, y + UNIT)
    shapes.box("met3", bottom, x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    shapes.box("met4", top, x + TOP_INSET, y + TOP_INSET, x + UNIT - TOP_INSET, y + UNIT - TOP_INSET)
    # Keep via3 out from under the met5 stripes, since Magic splits a via3 that a via4
    # half covers into contacts narrower than its rule.
    near = TOP_INSET + 70
    for a, b in ((near, STRIPE_NEAR - 100), (STRIPE_NEAR + STRIPE + 100, UNIT - STRIPE_NEAR - STRIPE - 100),
                 (UNIT - STRIPE_NEAR + 100, UNIT - near)):
        shapes.cuts("via3", top, VIA3, VIA3_PITCH, x + a, y + near, x + b, y + UNIT - near)


def tab(shapes, row, column, side, net, cut):
    """Bottom-plate tab on one side of a unit with one cut (via2 down or via3 up) in it.
    Returns the cut's centre."""
    x, y = unit_origin(row, column)
    middle_x, middle_y = x + UNIT // 2, y + UNIT // 2
    size = VIA2 if cut == "via2" else VIA3
    if side in ("top", "bottom"):
        edge = y + UNIT if side == "top" else y
        out = 1 if side == "top" else -1
        shapes.box("met3", net, middle_x - TAB // 2, edge, middle_x + TAB // 2, edge + out * TAB_DEPTH)
        centre = (middle_x, edge + out * (CUT_NEAR + size // 2))
    else:
        edge = x + UNIT if side == "right" else x
        out = 1 if side == "right" else -1
        shapes.box("met3", net, edge, middle_y - TAB // 2, edge + out * TAB_DEPTH, middle_y + TAB // 2)
        centre = (edge + out * (CUT_NEAR + size // 2), middle_y)
    shapes.box(cut, net, centre[0] - size // 2, centre[1] - size // 2, centre[0] + size // 2, centre[1] + size // 2)
    return centre


def tie(shapes, row, column, cx, cy):
    """Dummy: top plate's met4 over the tab's via3, so both plates are one net."""
    x, y = unit_origin(row, column)
    shapes.box("met4", "vss", min(cx - 165, x + TOP_INSET), min(cy - 165, y + TOP_INSET),
               max(cx + 165, x + UNIT - TOP_INSET), max(cy + 165, y + UNIT - TOP_INSET))


def stripe_x(column, net):
    """met5 stripe over the left half of a column for sum_p, the right half for sum_n."""
    x, _ = unit_origin(0, column)
    if net == "sum_p":
        return x + STRIPE_NEAR, x + STRIPE_NEAR + STRIPE
    return x + UNIT - STRIPE_NEAR - STRIPE, x + UNIT - STRIPE_NEAR


# ARRAY
def draw():
    rows = ROWS
    count_rows, count_columns = len(rows), len(rows[0])
    shapes = Shapes()
    left, _ = unit_origin(0, -1)
    right, _ = unit_origin(0, count_columns)
    right += UNIT
    _, bottom = unit_origin(-1, 0)
    _, top = unit_origin(count_rows, 0)
    top += UNIT

    def gap_y(row):
        """Bottom of the gap above a row (its capm top)."""
        return unit_origin(row, 0)[1] + UNIT

    centre = (unit_origin(0, count_columns // 2 - 1)[0] + UNIT + unit_origin(0, count_columns // 2)[0]) // 2

    # Units, with each bottom plate's tab: inputs down to met2 buses (P below the unit, N
    # above), feedback and inner dummies up to met4 lines in the gap beside them.
    buses = {}              # (net, gap row, side) -> list of cut x
    risers = {}             # (net, gap row, side, way) -> list of cut x
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            top_net, bottom_net = UNITS[letter]
            unit(shapes, row, column, top_net, bottom_net)
            left_half = column < count_columns // 2
            if letter in "PN":
                side = "bottom" if letter == "P" else "top"
                x, _ = tab(shapes, row, column, side, bottom_net, "via2")
                gap = row - 1 if side == "bottom" else row
                buses.setdefault((bottom_net, gap, side), []).append(x)
            else:
                side = {"A": "bottom", "B": "top", "D": "top" if left_half else "bottom"}[letter]
                x, y = tab(shapes, row, column, side, bottom_net, "via3")
                if letter == "D":
                    tie(shapes, row, column, x, y)
                gap = row - 1 if side == "bottom" else row
                way = "centre" if letter in "AB" else "left" if left_half else "right"
                risers.setdefault((bottom_net, gap, side, way), []).append(x)

    # INPUT BUSES
    # In each gap the lower bus (inn) serves the units below and runs right, the upper bus
    # (inp) serves the units above and runs left, so the two never cross.
    spine_x = {"inp": (left - SPINE_GAP - SPINE, left - SPINE_GAP),
               "inn": (right + SPINE_GAP, right + SPINE_GAP + SPINE)}
    spine_y = {}
    for (net, gap, side), xs in buses.items():
        base = gap_y(gap)
        if side == "top":
            y1, y2 = base + BUS_NEAR, base + TAB_DEPTH
        else:
            y1, y2 = base + ROW_GAP - TAB_DEPTH, base + ROW_GAP - BUS_NEAR
        a, b = spine_x[net]
        if net == "inp":
            shapes.box("met2", net, a, y1, max(xs) + TAB // 2, y2)
        else:
            shapes.box("met2", net, min(xs) - TAB // 2, y1, b, y2)
        shapes.cuts("via2", net, VIA2, 400, a + 100, y1, b - 100, y2)
        spine_y.setdefault(net, []).append((y1, y2))
    for net, spans in spine_y.items():
        a, b = spine_x[net]
        y1, y2 = min(s[0] for s in spans), max(s[1] for s in spans)
        shapes.box("met2", net, a, y1, b, y2)
        shapes.box("met3", net, a, y1, b, y2)

    # FEEDBACK AND DUMMY LINES
    # met4 along the middle of the gap beside the unit. The feedback units' lines end on
    # the centre gap, where vcm runs down and out runs up on met3 to the edge, clear of
    # the met5 stripes. Each inner dummy's line runs to the nearer side column, onto vss.
    ends = {}
    for (net, gap, side, way), xs in risers.items():
        base = gap_y(gap)
        if side == "top":
            y1, y2 = base + RISER_NEAR, base + CUT_NEAR + VIA3 + 65
        else:
            y1, y2 = base + ROW_GAP - CUT_NEAR - VIA3 - 65, base + ROW_GAP - RISER_NEAR
        if way == "left":
            shapes.box("met4", net, left + UNIT // 2, y1, max(xs) + VIA3 // 2 + 65, y2)
            continue
        if way == "right":
            shapes.box("met4", net, min(xs) - VIA3 // 2 - 65, y1, right - UNIT // 2, y2)
            continue
        middle = base + ROW_GAP // 2
        for x in xs:
            shapes.box("met4", net, x - VIA3 // 2 - 65, min(y1, middle), x + VIA3 // 2 + 65, max(y2, middle))
        x1 = min(xs + [centre]) - VIA3 // 2 - 65
        x2 = max(xs + [centre]) + VIA3 // 2 + 65
        shapes.box("met4", net, x1, middle - LINE // 2, x2, middle + LINE // 2)
        shapes.box("met4", net, centre - VIA3 // 2 - 65, middle - VIA3 // 2 - 65, centre + VIA3 // 2 + 65,
                   middle + VIA3 // 2 + 65)
        shapes.box("via3", net, centre - VIA3 // 2, middle - VIA3 // 2, centre + VIA3 // 2, middle + VIA3 // 2)
        ends.setdefault(net, []).append(middle)
    for net, ys in ends.items():
        if net == "vcm":
            y1, y2 = bottom - SPINE_GAP, max(ys) + CENTRE_LINE // 2
        else:
            y1, y2 = min(ys) - CENTRE_LINE // 2, top + SPINE_GAP
        shapes.box("met3", net, centre - CENTRE_LINE // 2, y1, centre + CENTRE_LINE // 2, y2)

    # SUMMING NODES
    # A met5 stripe over each half column, with via4 on each unit of its net. The sum_p
    # stripes join above the top dummies, the sum_n stripes below the bottom ones.
    _, row_zero = unit_origin(0, 0)
    _, row_last = unit_origin(count_rows - 1, 0)
    spines = {"sum_p": (top - UNIT // 2 - STRIPE // 2, top - UNIT // 2 + STRIPE // 2),
              "sum_n": (bottom + UNIT // 2 - STRIPE // 2, bottom + UNIT // 2 + STRIPE // 2)}
    for column in range(count_columns):
        for net in ("sum_p", "sum_n"):
            x1, x2 = stripe_x(column, net)
            if net == "sum_p":
                shapes.box("met5", net, x1, row_zero + TOP_INSET, x2, spines[net][1])
            else:
                shapes.box("met5", net, x1, spines[net][0], x2, row_last + UNIT - TOP_INSET)
            for row, letters in enumerate(rows):
                if UNITS[letters[column]][0] == net:
                    _, y = unit_origin(row, column)
                    shapes.cuts("via4", net, VIA4, VIA4_PITCH, x1, y + TOP_INSET + 190, x2,
                                y + UNIT - TOP_INSET - 190)
    for net, (y1, y2) in spines.items():
        shapes.box("met5", net, stripe_x(0, "sum_p")[0], y1, stripe_x(count_columns - 1, "sum_n")[1], y2)

    # DUMMY RING
    # Both plates on vss: a tab on the outer side ties the plate to the top plate.
    ring = [(row, column) for row in range(-1, count_rows + 1) for column in range(-1, count_columns + 1)
            if row in (-1, count_rows) or column in (-1, count_columns)]
    for row, column in ring:
        unit(shapes, row, column, "vss", "vss")
        side = ("left" if column == -1 else "right" if column == count_columns
                else "bottom" if row == -1 else "top")
        tie(shapes, row, column, *tab(shapes, row, column, side, "vss", "via3"))

    # met4 bridges join neighbouring dummies.
    for row, column in ring:
        x, y = unit_origin(row, column)
        if (row + 1, column) in ring:
            shapes.box("met4", "vss", x + UNIT // 2 - BRIDGE // 2, y + UNIT - TOP_INSET,
                       x + UNIT // 2 + BRIDGE // 2, y + UNIT + ROW_GAP + TOP_INSET)
        if (row, column + 1) in ring:
            shapes.box("met4", "vss", x + UNIT - TOP_INSET, y + UNIT // 2 - BRIDGE // 2,
                       unit_origin(row, column + 1)[0] + TOP_INSET, y + UNIT // 2 + BRIDGE // 2)

    # SUBSTRATE RING
    # Without it the array's substrate extracts as a floating node that couples
    # inp and inn to the summing nodes. Two opposite corners join it to the dummy ring.
    x1 = min(box[2] for box in shapes.boxes) - TAP_GAP
    y1 = min(box[3] for box in shapes.boxes) - TAP_GAP
    x2 = max(box[4] for box in shapes.boxes) + TAP_GAP
    y2 = max(box[5] for box in shapes.boxes) + TAP_GAP
    substrate_ring(shapes, x1, y1, x2, y2)
    for corner, towards in (((x1 - TAP_RING // 2, y1 - TAP_RING // 2), 1),
                            ((x2 + TAP_RING // 2, y2 + TAP_RING // 2), -1)):
        cx, cy = corner
        dummy = unit_origin(-1, -1) if towards == 1 else unit_origin(count_rows, count_columns)
        tx = dummy[0] + UNIT // 2
        ty = dummy[1] + UNIT // 2
        shapes.box("via1", "vss", cx - VIA1 // 2, cy - VIA1 // 2, cx + VIA1 // 2, cy + VIA1 // 2)
        shapes.box("met2", "vss", cx - 185, cy - 185, cx + 185, cy + 185)
        shapes.box("via2", "vss", cx - VIA2 // 2, cy - VIA2 // 2, cx + VIA2 // 2, cy + VIA2 // 2)
        shapes.box("met3", "vss", cx - 250, cy - 250, cx + 250, cy + 250)
        shapes.box("via3", "vss", cx - VIA3 // 2, cy - VIA3 // 2, cx + VIA3 // 2, cy + VIA3 // 2)
        # met4 along the ring's corner and into the corner dummy's top plate
        shapes.box("met4", "vss", cx - 400, cy - 400 * towards, cx + 400, ty + 400 * towards)
        shapes.box("met4", "vss", cx - 400 * towards, ty - 400, tx, ty + 400)

    # PORT LABELS
    labels = []
    for net in ("inp", "inn"):
        a, b = spine_x[net]
        y1, y2 = min(s[0] for s in spine_y[net]), max(s[1] for s in spine_y[net])
        labels.append((net, "met3", (a + b) // 2, (y1 + y2) // 2))
    labels.append(("vcm", "met3", centre, bottom - SPINE_GAP + 200))
    labels.append(("out", "met3", centre, top + SPINE_GAP - 200))
    for net, (y1, y2) in spines.items():
        labels.append((net, "met5", (left + right) // 2, (y1 + y2) // 2))
    x, y = unit_origin(-1, -1)
    labels.append(("vss", "met4", x + UNIT // 2, y + UNIT // 2))
    return shapes, labels, (left + right) // 2, (bottom + top) // 2


def substrate_ring(shapes, x1, y1, x2, y2):
    """p-tap ring round the box, strapped in li and met1, on vss."""
    outer = (x1 - TAP_RING, y1 - TAP_RING, x2 + TAP_RING, y2 + TAP_RING)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    for index, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            shapes.box(layer, "vss", a, b, c, d)
        # The sides stop their cuts short of the corners, where the top and bottom have theirs.
        inset = 215 if index < 2 else 400
        shapes.cuts("licon", "vss", LICON, LICON_PITCH, a + 215, b + inset, c - 215, d - inset)
        shapes.cuts("mcon", "vss", MCON, MCON_PITCH, a + 215, b + inset, c - 215, d - inset)
    shapes.box("psdm", "vss", outer[0] - 125, outer[1] - 125, outer[2] + 125, y1 + 125)
    shapes.box("psdm", "vss", outer[0] - 125, y2 - 125, outer[2] + 125, outer[3] + 125)
    shapes.box("psdm", "vss", outer[0] - 125, y1, x1 + 125, y2)
    shapes.box("psdm", "vss", x2 - 125, y1, outer[2] + 125, y2)


# CHECKS
def symmetry(shapes, cx, cy):
    """Area of each layer that the 180-degree turn about the centre, with sum_p and sum_n,
    inp and inn, vcm and out exchanged, does not map onto itself."""
    regions = {}
    for layer, net, x1, y1, x2, y2 in shapes.boxes:
        regions.setdefault((layer, net), db.Region()).insert(db.Box(x1, y1, x2, y2))
    turn = db.Trans(2, False, 2 * cx, 2 * cy)
    broken = {}
    for (layer, net), region in regions.items():
        image = regions.get((layer, SWAP[net]), db.Region()).transformed(turn)
        difference = (region ^ image).area()
        if difference:
            broken[layer] = broken.get(layer, 0) + difference
    return broken


def main(path):
    shapes, labels, cx, cy = draw()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_cap_array", [(layer, *corners) for layer, _, *corners in shapes.boxes], labels)
    print(f"laibex_cap_array: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um^2, written to {path}")
    broken = symmetry(shapes, cx, cy)
    if broken:
        print("not point-symmetric (um^2): "
              + ", ".join(f"{layer} {area / 1e6:.2f}" for layer, area in sorted(broken.items())))
    else:
        print("point-symmetric with the two sides exchanged")


if __name__ == "__main__":
    main(sys.argv[1])
