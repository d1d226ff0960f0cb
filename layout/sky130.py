import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABEL_PURPOSE = 5

# RULES (nm)
LICON = 170
LICON_PITCH = 340
MCON = 170
MCON_PITCH = 360
VIA1 = 150
VIA2 = 200
VIA3 = 200
NWELL_ENCLOSURE = 180
MIM_KEEPOUT = 1200          # other met3 to the bottom plate


def nm(um):
    return int(round(um * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


class Shapes:
    """Boxes (layer, x1, y1, x2, y2) in nm, merged per layer when written."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, size, x, y):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pad(self, x, y):
        """mcon and a met1 pad over an li end, above the 0.083 um^2 minimum."""
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.cut("mcon", MCON, x, y)
        self.box("met1", x - 130, y - 210, x + 130, y + 210)

    def cuts(self, layer, size, pitch, x1, y1, x2, y2):
        """As many cuts on the pitch as fit in the box, centred in it."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)


# SMALL DEVICES
# Single fingers of minimum width, as in the switches.
SMALL_WIDTH = 420
DRAIN = 290                 # gives ad of 0.1218 um^2 at 0.42 um
TAP = 410
IMPLANT = 125


def mos(shapes, x, y, length, implant, width=SMALL_WIDTH):
    """One finger, diffusion from (x, y). Returns the source and drain columns and the gate's middle."""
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


def tap(shapes, x, y, implant, width=SMALL_WIDTH):
    """A tap of one licon, diffusion from (x, y); returns its middle."""
    shapes.box("tap", x, y, x + TAP, y + width)
    shapes.box(implant, x - IMPLANT, y - IMPLANT, x + TAP + IMPLANT, y + width + IMPLANT)
    middle = (x + TAP // 2, y + width // 2)
    shapes.cut("licon", LICON, *middle)
    return middle


def li_line(shapes, x1, y1, x2, y2):
    """li of 0.17 um between two licon middles on one axis, 0.08 um past each licon along it."""
    along, across = (165, 85) if y1 == y2 else (85, 165)
    shapes.box("li", min(x1, x2) - along, min(y1, y2) - across, max(x1, x2) + along, max(y1, y2) + across)



def finish(layout, cell, labels):
    """Merge the cell's own shapes on each layer and add its port labels (net, layer, x, y)."""
    for layer in LAYERS:
        index = layout.layer(*LAYERS[layer])
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    for net, layer, x, y in labels:
        cell.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.Text(net, x, y))


def write(path, name, boxes, labels):
    """One cell of merged boxes (layer, x1, y1, x2, y2) and port labels (net, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, a, b, c, d in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(a, b, c, d))
    finish(layout, cell, labels)
    layout.write(path)
    return cell.bbox()
