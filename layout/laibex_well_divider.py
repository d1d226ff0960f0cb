import sys

from sky130 import LICON, MCON, MCON_PITCH, VIA1, Shapes, nm, snap, write

# DEVICE SIZES (um), as in circuits/laibex_well_divider.spice
WIDTH = 0.35
UNIT_LENGTH = 500
UNITS = 16
SEGMENTS_A_UNIT = 4         # 125 um straight pieces, so every unit starts and ends at the bottom
TAPS = {1: "tap1", 2: "tap2", 6: "tap3", 12: "tap4"}

PORTS = ["vcm", "out", "tap1", "tap2", "tap3", "tap4", "vss"]


# RULES (nm)
GAP = 600                   # poly to poly between segments
HEAD = 2100                 # poly past the body at each end
SLOT = 190                  # head licon, 0.19 x 2 um
SLOT_LENGTH = 2000
RPM_SIDE, RPM_END = 290, 2300
PSDM_SIDE, PSDM_END = 110, 2210
NPC_SIDE, NPC_END = 95, 2195
RING = 410
RING_SIDE = 750             # body edge to the tap ring
RING_END = 2850
STUB = 400                  # met2 port stubs
STUB_OUT = 1000             # stub length past the ring


def segments():
    """(net at bottom, net at top) of every segment, left to right, dummies at both sides.
    A unit's pieces turn at alternate ends, so its two ends both lie at the bottom."""
    nodes = ["vcm"] + [TAPS.get(unit, f"node{unit}") for unit in range(1, UNITS)] + ["out"]
    pieces = [("vss", "vss")]
    for unit in range(UNITS):
        inner = [nodes[unit]] + [f"unit{unit + 1}_{n}" for n in range(1, SEGMENTS_A_UNIT)] + [nodes[unit + 1]]
        for n in range(SEGMENTS_A_UNIT):
            low, high = (inner[n], inner[n + 1]) if n % 2 == 0 else (inner[n + 1], inner[n])
            pieces.append((low, high))
    pieces.append(("vss", "vss"))
    return pieces


def build():
    shapes = Shapes()
    labels = []
    width = nm(WIDTH)
    body = nm(UNIT_LENGTH / SEGMENTS_A_UNIT)
    pitch = width + GAP
    pieces = segments()
    span = len(pieces) * pitch - GAP

    # RING: p-tap round the bank on vss, in li and met1
    x1, y1 = -RING_SIDE - RING, -RING_END - RING
    x2, y2 = span + RING_SIDE + RING, body + RING_END + RING
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for index, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            shapes.box(layer, a, b, c, d)
        inset = 120 if index < 2 else 300
        shapes.cuts("licon", LICON, 340, a + 120, b + inset, c - 120, d - inset)
        shapes.cuts("mcon", MCON, MCON_PITCH, a + 120, b + inset, c - 120, d - inset)
        shapes.box("psdm", a - 125, b - 125, c + 125, d + 125)
    labels.append(("vss", "met1", (x1 + x2) // 2, y2 - RING // 2))

    # SEGMENTS
    heads = []
    for index, (low_net, high_net) in enumerate(pieces):
        x = index * pitch
        shapes.box("polyres", x, 0, x + width, body)
        shapes.box("poly", x, -HEAD, x + width, body + HEAD)
        for low, high, net, end in ((-SLOT_LENGTH - 20, -20, low_net, "bottom"),
                                    (body + 20, body + SLOT_LENGTH + 20, high_net, "top")):
            slot = snap(x + (width - SLOT) / 2)
            shapes.box("licon", slot, low, slot + SLOT, high)
            shapes.box("li", x, low - 80, x + width, high + 80)
            shapes.cuts("mcon", MCON, MCON_PITCH, x + 30, low + 30, x + width - 30, high - 30)
            shapes.box("met1", x, low - 40, x + width, high + 40)
            heads.append((net, index, end, x, low, high))
            if net == "vss":
                # Dummy ends go straight to the ring, so LVS drops the shorted dummies.
                ring_edge = y1 + RING if end == "bottom" else y2 - RING
                shapes.box("met1", x, min(low, ring_edge), x + width, max(high, ring_edge))

    # JOINS: neighbours that share a net at the same end
    for net, index, end, x, low, high in heads:
        for other in heads:
            if net != "vss" and other[0] == net and other[1] == index + 1 and other[2] == end:
                shapes.box("met1", x, low - 40, other[3] + width, high + 40)

    # PORT STUBS: met2 from the port's head down past the ring
    for net in ("vcm", "tap1", "tap2", "tap3", "tap4", "out"):
        ends = [h for h in heads if h[0] == net and h[2] == "bottom"]
        centre = snap(sum(h[3] for h in ends) / len(ends) + width / 2)
        low, high = ends[0][4], ends[0][5]
        shapes.cuts("via1", VIA1, 400, centre - VIA1 // 2, low + 100, centre + VIA1 // 2, high - 100)
        shapes.box("met1", centre - 130, low - 40, centre + 130, high + 40)
        shapes.box("met2", centre - STUB // 2, y1 - STUB_OUT, centre + STUB // 2, high)
        labels.append((net, "met2", centre, y1 - STUB_OUT // 2))

    # IMPLANT AND MARKERS over the whole bank
    shapes.box("rpm", -RPM_SIDE, -RPM_END, span + RPM_SIDE, body + RPM_END)
    shapes.box("psdm", -PSDM_SIDE, -PSDM_END, span + PSDM_SIDE, body + PSDM_END)
    shapes.box("npc", -NPC_SIDE, -NPC_END, span + NPC_SIDE, body + NPC_END)
    return shapes, labels


def main(path):
    shapes, labels = build()
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    box = write(path, "laibex_well_divider", shapes.boxes, labels)
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    print(f"laibex_well_divider: {(x2 - x1) / 1000:.2f} x {(y2 - y1) / 1000:.2f} um, "
          f"{(x2 - x1) * (y2 - y1) / 1e6:.0f} um^2, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/laibex_well_divider.gds")
