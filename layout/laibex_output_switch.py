import sys

from sky130 import DRAIN, IMPLANT, NWELL_ENCLOSURE, TAP, Shapes, gate, li_line, mos, nm, tap, write

# DEVICE SIZES (um), as in circuits/laibex_output_switch.spice
LENGTH = 0.5                # every device
WIDTH = 0.42

PORTS = ["a", "hold", "settle", "vdd", "vss"]


# RULES (nm)
ENDCAP = 130
GATE_CONTACT = 400          # diffusion edge to the middle of a gate licon
TAP_SPACE = 270
WELL_SPACE = 1270
WELL_WIDTH = 840
ROW_GAP = 1700              # room for two gate contacts between the rows
COLUMN_GAP = 500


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
