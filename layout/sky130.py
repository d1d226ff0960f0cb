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


def write(path, name, boxes, labels):
    """One cell of merged boxes (layer, x1, y1, x2, y2) and port labels (net, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, a, b, c, d in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(a, b, c, d))
    for layer in LAYERS:
        index = layout.layer(*LAYERS[layer])
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    for net, layer, x, y in labels:
        cell.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.Text(net, x, y))
    layout.write(path)
    return cell.bbox()
