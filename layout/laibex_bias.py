import sys

import sky130
from sky130 import LICON, LICON_PITCH, MCON, MCON_PITCH, MIM_KEEPOUT, NWELL_ENCLOSURE, VIA1, VIA2, VIA3, nm, snap, write

# DEVICE SIZES (um), as in circuits/laibex_bias.spice
CORE = (5, 4)               # XM1, XM2, XM5 fingers (width, length)
MIRROR = (4, 4)             # XM3, XM4, pfet_01v8_lvt
PULL_UP = (0.42, 20)        # XS1, XS2, XS3, pfet_01v8
START = (2, 1)              # XS4
INJECT = (1, 1)             # XS5
RESISTOR = (0.35, 55)       # XR1, res_high_po_0p35
DECOUPLING = (40, 40)       # XC1, cap_mim_m3_1

PORTS = ["iref", "vdd", "vss"]


# RULES (nm)
DRAIN = 290                 # gives the schematic's ad and as of 0.29 um times w
COLUMN = 260
ISLAND_GAP = 600
ENDCAP = 130
TRACK = 400
TAP = 410
TAP_SPACE = 270
IMPLANT = 125
BAR = 400                   # poly bar joining gates
BAR_SPACE = 300             # diffusion edge to poly bar
STRIP_PITCH = 920           # pull-up strips


class Shapes(sky130.Shapes):
    def via1(self, x, y):
        """via1 with a met2 landing."""
        self.cut("via1", VIA1, x, y)
        self.box("met2", x - 200, y - 200, x + 200, y + 200)

    def via2(self, x, y):
        """via2 with met2 and met3 landings."""
        self.cut("via2", VIA2, x, y)
        self.box("met2", x - 200, y - 200, x + 200, y + 200)
        self.box("met3", x - 200, y - 200, x + 200, y + 200)

    def poly_contact(self, x, y):
        """licon on poly with li and npc."""
        self.cut("licon", LICON, x, y)
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.box("npc", x - 185, y - 185, x + 185, y + 185)


# MOS
def island(shapes, x, y, width, length, regions):
    """One diffusion strip with gates between its regions, contacted in li.
    Returns the right edge, the region columns (net, x, li bottom, li top) and the gates' left edges."""
    span = len(regions) * DRAIN + (len(regions) - 1) * length
    shapes.box("diff", x, y, x + span, y + width)
    count = max(1, (width - 200 - LICON) // LICON_PITCH + 1)
    first = y + snap((width - (count - 1) * LICON_PITCH - LICON) / 2)
    last = first + (count - 1) * LICON_PITCH + LICON
    columns = []
    for index, net in enumerate(regions):
        centre = x + index * (DRAIN + length) + DRAIN // 2
        for n in range(count):
            shapes.box("licon", centre - 85, first + n * LICON_PITCH, centre + 85, first + n * LICON_PITCH + LICON)
        shapes.box("li", centre - 85, first - 80, centre + 85, last + 80)
        columns.append((net, centre, first - 80, last + 80))
    gates = [x + DRAIN + index * (DRAIN + length) for index in range(len(regions) - 1)]
    return x + span, columns, gates


def strap(shapes, centre, bottom, top, low=None, high=None):
    """mcons along an li column and a met1 column over them, stretched to low and high."""
    shapes.cuts("mcon", MCON, MCON_PITCH, centre - 85, bottom, centre + 85, top)
    count = max(1, (top - bottom - MCON) // MCON_PITCH + 1)
    first = snap((bottom + top - (count - 1) * MCON_PITCH - MCON) / 2)
    y1, y2 = first - 60, first + (count - 1) * MCON_PITCH + MCON + 60
    shapes.box("met1", centre - COLUMN // 2, min(y1, low if low is not None else y1),
               centre + COLUMN // 2, max(y2, high if high is not None else y2))


def tap_strip(shapes, x1, y1, x2, y2, implant):
    """Tap strip contacted in li and met1 along its length."""
    for layer in ("tap", "li", "met1"):
        shapes.box(layer, x1, y1, x2, y2)
    shapes.cuts("licon", LICON, LICON_PITCH, x1 + 120, y1 + 120, x2 - 120, y2 - 120)
    shapes.cuts("mcon", MCON, MCON_PITCH, x1 + 120, y1 + 120, x2 - 120, y2 - 120)
    shapes.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def build():
    shapes = Shapes()
    labels = []
    width, length = nm(CORE[0]), nm(CORE[1])

    # CORE ROW: XM5 | XM2 | XM1 | XM2 | XM5, then XS4 and XS5, common centroid about XM1
    # Every core gate is nbias, so the fingers hang from one poly bar above the row.
    core = [["vss", "iref"],
            ["degeneration", "pbias", "degeneration", "pbias", "degeneration"],
            ["vss", "nbias", "vss"],
            ["degeneration", "pbias", "degeneration", "pbias", "degeneration"],
            ["iref", "vss"]]
    columns, gates = [], []
    x = 0
    for regions in core:
        x, found, lefts = island(shapes, x, 0, width, length, regions)
        columns += found
        gates += [(left, length) for left in lefts]
        x += ISLAND_GAP
    row_right, start_columns, start_gate = island(shapes, x, 0, nm(START[0]), nm(START[1]), ["vss", "startup"])
    gates.append((start_gate[0], nm(START[1])))
    startup_x = start_columns[1][1]
    contact = -ENDCAP - 145                  # gate contacts below the row

    # INJECTOR XS5
    # Its gate is contacted below its diffusion and joined to XS4's drain in met1.
    x = row_right + ISLAND_GAP
    row_right, inject_columns, inject_gate = island(shapes, x, 0, nm(INJECT[0]), nm(INJECT[1]), ["pbias", "vss"])
    columns += inject_columns
    inject_centre = inject_gate[0] + nm(INJECT[1]) // 2
    shapes.box("poly", inject_gate[0], contact - 165, inject_gate[0] + nm(INJECT[1]), nm(INJECT[0]) + ENDCAP)
    shapes.poly_contact(inject_centre, contact)
    shapes.pad(inject_centre, contact)
    shapes.box("met1", startup_x - COLUMN // 2, contact - 145, inject_centre, contact + 145)

    shapes.box("nsdm", -IMPLANT, -IMPLANT, row_right + IMPLANT, width + IMPLANT)

    bar_bottom = width + BAR_SPACE
    bar_top = bar_bottom + BAR
    for left, size in gates:
        shapes.box("poly", left, -ENDCAP, left + size, bar_top)
    shapes.box("poly", gates[0][0], bar_bottom, gates[-1][0] + gates[-1][1], bar_top)
    bar = (bar_bottom + bar_top) // 2

    # SUBSTRATE TAP STRIP ON VSS
    tap_top = contact - 860
    tap_bottom = tap_top - TAP
    tap_left = -3200
    tap_strip(shapes, tap_left, tap_bottom, row_right, tap_top, "psdm")
    labels.append(("vss", "met1", 0, (tap_top + tap_bottom) // 2))

    # TRACKS OVER THE CORE ROW
    tracks = {"iref": 1000, "pbias": 2200, "degeneration": 3400, "nbias": 4400}
    spans = {}
    for net, centre, bottom, top in columns + start_columns:
        if net == "vss":
            strap(shapes, centre, bottom, top, low=tap_bottom)
        elif net == "startup":
            continue
        else:
            high = tracks[net] + 200 if net == "pbias" and top < tracks[net] else None
            strap(shapes, centre, bottom, top, high=high)
            shapes.via1(centre, tracks[net])
            x1, x2 = spans.get(net, (centre, centre))
            spans[net] = (min(x1, centre), max(x2, centre))
    for net, (x1, x2) in spans.items():
        shapes.box("met2", x1 - 200, tracks[net] - TRACK // 2, x2 + 200, tracks[net] + TRACK // 2)
    labels.append(("iref", "met2", sum(spans["iref"]) // 2, tracks["iref"]))

    # nbias diode: XM1's drain to the bar
    diode = next(centre for net, centre, *_ in columns if net == "nbias")
    shapes.box("li", diode - 85, width - 200, diode + 85, bar + 165)
    shapes.poly_contact(diode, bar)

    # MIRROR AND PULL-UP ROW IN ONE VDD WELL
    low = bar_top + 800
    mirror_w, mirror_l = nm(MIRROR[0]), nm(MIRROR[1])
    strip_w, strip_l = nm(PULL_UP[0]), nm(PULL_UP[1])
    strip_span = 2 * DRAIN + strip_l
    strip_left = startup_x + DRAIN // 2 - strip_span
    mirror_left = strip_left - 1000 - (3 * DRAIN + 2 * mirror_l)
    mirror_right, mirror_columns, mirror_gates = island(shapes, mirror_left, low, mirror_w, mirror_l,
                                                        ["nbias", "vdd", "pbias"])
    mirror_bar = low + mirror_w + BAR_SPACE
    for left in mirror_gates:
        shapes.box("poly", left, low - ENDCAP, left + mirror_l, mirror_bar + BAR)
    shapes.box("poly", mirror_gates[0], mirror_bar, mirror_right, mirror_bar + BAR)
    shapes.box("psdm", mirror_left - IMPLANT, low - IMPLANT, mirror_right + IMPLANT, low + mirror_w + IMPLANT)
    shapes.box("lvtn", mirror_left - 180, low - 180, mirror_right + 180, low + mirror_w + 180)

    # nbias: XM3's drain down to the core bar; pbias: XM4's drain up to its own bar
    _, drain3, bottom3, _ = mirror_columns[0]
    shapes.box("li", drain3 - 85, bar - 165, drain3 + 85, bottom3 + 10)
    shapes.poly_contact(drain3, bar)
    shapes.box("npc", min(drain3, diode) - 185, bar - 185, max(drain3, diode) + 185, bar + 185)
    _, drain4, bottom4, top4 = mirror_columns[2]
    mirror_contact = mirror_bar + BAR // 2
    shapes.box("li", drain4 - 85, top4 - 10, drain4 + 85, mirror_contact + 165)
    shapes.poly_contact(drain4, mirror_contact)

    # pull-up strips: vdd | pullup1, pullup1 | pullup2, pullup2 | startup, one poly gate over all three
    ends = []
    for index in range(3):
        y = low + index * STRIP_PITCH
        _, found, _ = island(shapes, strip_left, y, strip_w, strip_l, ["left", "right"])
        ends.append((found[0][1], found[1][1], y + strip_w // 2))
    strip_top = low + 2 * STRIP_PITCH + strip_w
    shapes.box("poly", strip_left + DRAIN, bar_bottom, strip_left + DRAIN + strip_l, strip_top + ENDCAP)
    shapes.box("psdm", strip_left - IMPLANT, low - IMPLANT, strip_left + strip_span + IMPLANT, strip_top + IMPLANT)
    (left1, right1, y1), (left2, right2, y2), (left3, right3, y3) = ends
    shapes.box("li", right1 - 85, y1, right2 + 85, y2)
    shapes.box("li", left2 - 85, y2, left3 + 85, y3)
    shapes.pad(right3, y3)

    # startup: XS4's drain column straight up to the last strip
    _, _, bottom, top = start_columns[1]
    shapes.cuts("mcon", MCON, MCON_PITCH, startup_x - 85, bottom, startup_x + 85, top)
    shapes.box("met1", startup_x - COLUMN // 2, contact - 145, startup_x + COLUMN // 2, y3)

    # n-taps and the vdd line on met2 below the row
    vdd_y = low - 400
    left_tap = mirror_left - TAP_SPACE - TAP
    right_tap = strip_left + strip_span + TAP_SPACE
    tap_strip(shapes, left_tap, low, left_tap + TAP, low + mirror_w, "nsdm")
    tap_strip(shapes, right_tap, low, right_tap + TAP, strip_top, "nsdm")
    for x_tap in (left_tap, right_tap):
        shapes.box("met1", x_tap, vdd_y - 200, x_tap + TAP, low)
        shapes.via1(x_tap + TAP // 2, vdd_y)
    _, source, bottom, top = mirror_columns[1]
    strap(shapes, source, bottom, top, low=vdd_y - 200)
    shapes.via1(source, vdd_y)
    shapes.pad(left1, y1)
    shapes.box("met1", left1 - 130, vdd_y - 200, left1 + 130, y1)
    shapes.via1(left1, vdd_y)
    shapes.box("met2", left_tap, vdd_y - 200, right_tap + TAP, vdd_y + 200)
    labels.append(("vdd", "met2", left_tap + TAP // 2, vdd_y))
    well_top = max(low + mirror_w, strip_top) + NWELL_ENCLOSURE
    shapes.box("nwell", left_tap - NWELL_ENCLOSURE, low - NWELL_ENCLOSURE, right_tap + TAP + NWELL_ENCLOSURE, well_top)

    # pbias: a met3 riser from the core track to XM4's drain
    strap(shapes, drain4, bottom4, top4)
    riser_top = low + mirror_w // 2
    shapes.via1(drain4, riser_top - 300)
    shapes.via2(drain4, riser_top + 100)
    shapes.box("met2", drain4 - 200, riser_top - 500, drain4 + 200, riser_top + 300)
    shapes.via2(drain4, tracks["pbias"])
    shapes.box("met3", drain4 - 200, tracks["pbias"] - 200, drain4 + 200, riser_top + 300)

    # DECOUPLING CAPACITOR: top plate nbias on met4, bottom plate vss on met3
    cap_bottom = mirror_bar + BAR + 1500
    w, l = nm(DECOUPLING[0]), nm(DECOUPLING[1])
    shapes.box("capm", 0, cap_bottom, w, cap_bottom + l)
    shapes.box("met3", -140, cap_bottom - 140, w + 140, cap_bottom + l + 140)
    shapes.cuts("via3", VIA3, 1000, 140, cap_bottom + 140, w - 140, cap_bottom + l - 140)
    shapes.box("met4", 0, cap_bottom, w, cap_bottom + l)

    # nbias: a met4 tab below the plate, then met3 down to a short track over XM1's drain
    pad_top = cap_bottom - 140 - MIM_KEEPOUT - 100
    shapes.box("met4", diode - 400, pad_top - 800, diode + 400, cap_bottom + 400)
    shapes.box("met3", diode - 400, pad_top - 800, diode + 400, pad_top)
    shapes.cut("via3", VIA3, diode, pad_top - 400)
    shapes.box("met3", diode - 200, tracks["nbias"] - 200, diode + 200, pad_top)
    shapes.via2(diode, tracks["nbias"])

    # vss: the bottom plate down the left side to the tap strip
    drop = -1900
    shapes.box("met3", drop - 400, tap_bottom, drop + 400, cap_bottom + 800)
    shapes.box("met3", drop - 400, cap_bottom, 0, cap_bottom + 800)
    shapes.via2(drop, tap_top + 150)
    shapes.via1(drop, (tap_top + tap_bottom) // 2)
    shapes.box("met2", drop - 200, tap_bottom, drop + 200, tap_top + 350)

    # RESISTOR: two res_high_po_0p35 segments beside the capacitor, joined at the top
    r_w = nm(RESISTOR[0])
    body = nm(RESISTOR[1]) // 2
    r_bottom = cap_bottom + 2500
    heads = []
    for index, net in enumerate(("vss", "degeneration")):
        x = w + 140 + MIM_KEEPOUT + 700 + index * (r_w + 600)
        shapes.box("polyres", x, r_bottom, x + r_w, r_bottom + body)
        shapes.box("poly", x, r_bottom - 2100, x + r_w, r_bottom + body + 2100)
        for low_end, high_end in ((r_bottom - 2020, r_bottom - 20), (r_bottom + body + 20, r_bottom + body + 2020)):
            slot = snap(x + (r_w - 190) / 2)
            shapes.box("licon", slot, low_end, slot + 190, high_end)
            shapes.box("li", x, low_end - 80, x + r_w, high_end + 80)
            shapes.cuts("mcon", MCON, MCON_PITCH, x + 30, low_end + 30, x + r_w - 30, high_end - 30)
            shapes.box("met1", x, low_end - 40, x + r_w, high_end + 40)
        heads.append((net, x + r_w // 2, r_bottom - 1020))
    shapes.box("met1", heads[0][1], r_bottom + body + 20, heads[1][1], r_bottom + body + 2020)
    span = heads[1][1] - heads[0][1] + r_w
    left = heads[0][1] - r_w // 2
    shapes.box("rpm", left - 290, r_bottom - 2300, left + span + 290, r_bottom + body + 2300)
    shapes.box("psdm", left - 110, r_bottom - 2210, left + span + 110, r_bottom + body + 2210)
    shapes.box("npc", left - 95, r_bottom - 2195, left + span + 95, r_bottom + body + 2195)

    # vss end to a tab of the bottom plate, degeneration end down to its track
    _, x_vss, y_head = heads[0]
    tab = w + 700
    shapes.via1(x_vss, y_head - 400)
    shapes.box("met2", tab - 200, y_head - 600, x_vss + 200, y_head - 200)
    shapes.box("met3", w, y_head - 800, tab + 300, y_head)
    shapes.via2(tab, y_head - 400)
    _, x_deg, _ = heads[1]
    shapes.via1(x_deg, y_head - 400)
    shapes.via2(x_deg, y_head + 300)
    shapes.box("met2", x_deg - 200, y_head - 600, x_deg + 200, y_head + 500)
    shapes.box("met3", x_deg - 200, tracks["degeneration"] - 200, x_deg + 200, y_head + 500)
    shapes.via2(x_deg, tracks["degeneration"])
    assert spans["degeneration"][0] < x_deg < spans["degeneration"][1]
    return shapes, labels


def main(path):
    shapes, labels = build()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_bias", shapes.boxes, labels)
    print(f"laibex_bias: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um^2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/laibex_bias.gds")
