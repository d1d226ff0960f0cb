import sys

from sky130 import DRAIN, NWELL_ENCLOSURE, TAP, Shapes, gate, li_line, mos, nm, tap, write

# DEVICE SIZES (um), as in circuits/laibex_settle_switch.spice
SWITCH_LENGTH = 0.35        # XM1, pfet_01v8_lvt
INVERTER_LENGTH = 0.5       # XM2, XM3
WIDTH = 0.42

PORTS = ["a", "hold", "settle", "vdd", "vss"]


# RULES (nm)
ENDCAP = 130
GATE_CONTACT = 400          # diffusion edge to the middle of a gate licon
TAP_SPACE = 270
WELL_SPACE = 1270
WELL_WIDTH = 840
ROW_GAP = 1080              # n diffusion top to p diffusion bottom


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
