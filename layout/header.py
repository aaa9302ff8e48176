# =====================================================================
# header.py   Header devices on G and VDDA, for the core
# =====================================================================
"""Draw the header's analog part as one gdstk cell.

header(library) adds the cell and returns it with its pins, each as
(layer, datatype, polygon) on drawn metal. Run as a script to write a
GDS whose own top cell labels every port:

    python3 layout/header.py OUT.gds [TOP]
"""

import math
import sys
from collections import defaultdict

import gdstk

# ---------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
}

DIFF_Y      = 1.2    # bottom of every device's diffusion
TAP_Y       = (0.245, 0.655)
RAIL_TOP    = 0.9
IMPLANT_Y   = 0.93   # tap implant below, device implant above
DEVICE_GAP  = 0.8
GROUP_GAP   = 1.3
TRACK_PITCH = 0.48
STUB        = 0.13   # half width of met1 stubs and met2 tracks
LEG_PITCH   = 0.7
HEAD        = 2.08   # poly beyond the resistor body, around the slot contact
STRAP       = 2.0    # west VDDA strap on met3
PLATE_GAP   = 1.3    # met3 bottom plate to unrelated met3, 1.2 and 1.34 apart

# ---------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------

# name, pmos, w, l, nf, drain, gate, source
ROW = [
    [("XCLP",  False, 12.0, 0.15, 6, "VDDA", "CL",   "VSS")],
    # the ramp-done devices sit at the east end of the PMOS group and next
    # to the starve device, which stays first in the NMOS group so that
    # G's track stays short (29.9 fF): a longer G wire slows the pre-slew
    # and lifts VDDA further before the clamp releases (failures 9.5)
    [("XSW",   True,  8.0,  0.18, 4, "VDDA", "G",    "VDD"),
     ("XRPD",  True,  8.0,  0.18, 4, "G",    "G",    "RS"),
     ("XRPS",  True,  8.0,  0.18, 4, "RS",   "REL",  "VDD"),
     ("XDTP",  True,  8.0,  0.18, 4, "X",    "G",    "VDD"),
     ("XGUP",  True,  0.42, 0.15, 1, "G",    "ENI",  "VDD"),
     ("XCLDP", True,  0.84, 0.15, 1, "CL",   "REL",  "VDD"),
     ("XDRF",  True,  0.42, 2.0,  1, "YM",   "ENB",  "VDD"),
     ("XDRP",  True,  0.42, 2.0,  1, "Y",    "G",    "VDD")],
    [("XSTV",  False, 2.0,  2.0,  4, "G",    "NB",   "VSS"),
     ("XDMO1", False, 0.84, 2.0,  1, "Y",    "YM",   "YS"),
     ("XDRR",  False, 0.42, 0.15, 1, "Y",    "ENB",  "VSS"),
     ("XDMD1", False, 0.84, 2.0,  1, "YM",   "YM",   "YS"),
     ("XDMD2", False, 0.84, 2.0,  1, "YM",   "YM",   "YS"),
     ("XDRN",  False, 0.84, 0.15, 1, "YS",   "BEN",  "VSS"),
     ("XGDS",  False, 0.42, 0.15, 1, "GD",   "DONE", "VSS"),
     ("XPS1",  False, 0.42, 0.15, 1, "PA",   "PRE",  "PB"),
     ("XPS2",  False, 0.42, 0.15, 1, "PB",   "ENI",  "VSS"),
     ("XDTS",  False, 0.42, 0.15, 1, "XA",   "PRE",  "VSS"),
     ("XCLDN", False, 0.42, 0.15, 1, "CS",   "REL",  "VSS")],
]

# west end, east end, length; w is 0.35 throughout
RESISTORS = [("G", "GD", 150), ("G", "PA", 200), ("X", "XA", 300),
             ("CL", "CS", 120)]

PINS_EAST = ["NB", "ENI", "ENB", "REL", "PRE", "DONE", "BEN", "X", "Y"]
PORTS = ["VDD", "VSS", "NB", "VDDA", "ENI", "ENB", "REL", "PRE", "DONE", "BEN", "X", "Y"]


# ---------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a region with square cuts, centred in it."""
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    bottom = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def column(y0, y1, size, pitch):
    """Cut positions along a line, centred: (first bottom, last top)."""
    count = int((y1 - y0 - size) / pitch + 1e-6) + 1
    start = snap((y0 + y1 - size - (count - 1) * pitch) / 2)
    return start, start + size + (count - 1) * pitch


# ---------------------------------------------------------------------
# MOSFET with fingers
# ---------------------------------------------------------------------

def mosfet(cell, x0, w, l, nf, drain, gate, source):
    """Fingers side by side, gates joined by a poly bar above the diffusion
    and contacted at its west end. Returns the diffusion's east edge, the
    met1 stubs that go up (x, y, net) and those that go down to the rail."""
    finger = w / nf
    top = DIFF_Y + finger
    nets = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    polys = [x0 + 0.285 + i * (l + 0.28) for i in range(nf)]
    centres = [x0 + 0.145] + [p + l + 0.14 for p in polys]
    right = polys[-1] + l + 0.285
    box(cell, "diff", x0, DIFF_Y, right, top)

    up, down = [], []
    first, last = column(DIFF_Y + 0.06, top - 0.06, 0.17, 0.34)
    li_bottom, li_top = min(DIFF_Y, first - 0.08), max(top, last + 0.08)
    low, high = column(li_bottom, li_top, 0.17, 0.36)
    for x, net in zip(centres, nets):
        cuts(cell, "licon", x - 0.085, first, x + 0.085, last, 0.17, 0.34)
        cuts(cell, "mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.36)
        if net in ("VDD", "VSS"):
            box(cell, "li", x - 0.085, TAP_Y[1] - 0.1, x + 0.085, li_top)
            box(cell, "met1", x - STUB, RAIL_TOP - 0.1, x + STUB, high + 0.06)
            down.append((x, high + 0.06, net))
        else:
            box(cell, "li", x - 0.085, li_bottom, x + 0.085, li_top)
            up.append((x, low - 0.06, net))

    # gate bar and its contact
    bar = top + 0.3
    gx = x0 - 0.45
    for p in polys:
        box(cell, "poly", p, DIFF_Y - 0.13, p + l, bar + 0.33)
    box(cell, "poly", gx - 0.165, bar, polys[-1] + l, bar + 0.33)
    centre = bar + 0.165
    box(cell, "licon", gx - 0.085, centre - 0.085, gx + 0.085, centre + 0.085)
    box(cell, "npc", gx - 0.185, centre - 0.185, gx + 0.185, centre + 0.185)
    box(cell, "li", gx - 0.085, centre - 0.185, gx + 0.085, centre + 0.185)
    box(cell, "mcon", gx - 0.085, centre - 0.085, gx + 0.085, centre + 0.085)
    up.append((gx, centre - 0.145, gate))
    return right, up, down, bar + 0.33


def row(cell):
    """Device groups with their wells, tap strips and rails."""
    x = 0.3 + 0.615
    up, rails, top = [], {}, 0.0
    for group in ROW:
        pmos = group[0][1]
        start, group_top, group_down = x - 0.615, 0.0, []
        for _, _, w, l, nf, drain, gate, source in group:
            right, device_up, down, bar = mosfet(cell, x, w, l, nf, drain, gate, source)
            up += device_up
            group_down += down
            group_top = max(group_top, DIFF_Y + w / nf)
            top = max(top, bar)
            x = right + DEVICE_GAP + 0.615
        end = right

        # tap strip and rail
        box(cell, "tap", start, TAP_Y[0], end, TAP_Y[1])
        box(cell, "li", start, TAP_Y[0], end, TAP_Y[1])
        cuts(cell, "licon", start, TAP_Y[0], end, TAP_Y[1], 0.17, 0.34)
        cuts(cell, "mcon", start, TAP_Y[0], end, TAP_Y[1], 0.17, 0.38)
        rail = "VDD" if pmos else "VSS"
        rails.setdefault(rail, []).append(box(cell, "met1", start, 0, end, RAIL_TOP))

        # implants and well
        device_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
        box(cell, tap_implant, start - 0.2, 0, end + 0.2, IMPLANT_Y)
        box(cell, device_implant, start - 0.2, IMPLANT_Y, end + 0.2, group_top + 0.2)
        if pmos:
            box(cell, "nwell", start - 0.5, 0, end + 0.5, group_top + 0.5)
        else:
            # the two ground groups meet on the VSS track
            x_stub, y_stub, _ = group_down[-1]
            up.append((x_stub, y_stub, "VSS"))
        x = end + GROUP_GAP + 0.615
    return up, rails, top, end


# ---------------------------------------------------------------------
# Serpentine res_high_po
# ---------------------------------------------------------------------

def legs(length, height=30.0):
    count = 2
    while (length - (count - 1) * (LEG_PITCH - 0.35)) / count > height:
        count += 2
    return count


def serpentine(cell, x0, body, length, count):
    """Vertical legs from y = body up, both heads below body."""
    # Magic counts each corner square short by w/2, so the centre line is
    # drawn that much longer to extract at the schematic length.
    drawn = length + (count - 1) * 0.35
    height = math.ceil((drawn - (count - 1) * (LEG_PITCH - 0.35)) / count / 0.005) * 0.005
    xs = [x0 + i * LEG_PITCH for i in range(count)]
    shapes = [(x - 0.175, body, x + 0.175, body + height) for x in xs]
    for i in range(count - 1):
        y = body + height - 0.35 if i % 2 == 0 else body
        shapes.append((xs[i] - 0.175, y, xs[i + 1] + 0.175, y + 0.35))
    for shape in shapes:
        box(cell, "poly", *shape)
        box(cell, "polyres", *shape)

    # heads with the slot contact
    for x in (xs[0], xs[-1]):
        box(cell, "poly", x - 0.175, body - HEAD, x + 0.175, body)
        box(cell, "licon", x - 0.095, body - 2.0, x + 0.095, body)
        box(cell, "li", x - 0.175, body - HEAD, x + 0.175, body + 0.08)
        for j in range(6):
            y = body - 0.01 - j * 0.36
            box(cell, "mcon", x - 0.085, y - 0.17, x + 0.085, y)
        box(cell, "met1", x - STUB, body - 2.04, x + STUB, body + 0.05)
    return body + height


# ---------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------

def mim(cell, x0, y0, size):
    """CAPM with its met4 top plate; the met3 bottom plate is the caller's."""
    box(cell, "capm", x0, y0, x0 + size, y0 + size)
    box(cell, "met4", x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    cuts(cell, "via3", x0 + 0.4, y0 + 0.4, x0 + size - 0.4, y0 + size - 0.4, 0.2, 1.0)


# ---------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------

def order_tracks(up, heads, landings):
    """Tracks from the bottom, G as low as it can go to keep its stubs
    short. A head's stub comes down to its track, so its track must lie
    above that of any device stub in the same column."""
    nets = {item[-1] for item in up + heads + landings} - {"VDDA"}
    below = defaultdict(set)
    for x_head, _, upper in heads:
        for x_device, _, lower in up:
            if lower not in (upper, "VDDA") and abs(x_head - x_device) < 2 * STUB + 0.14:
                below[upper].add(lower)
    with_heads = {net for _, _, net in heads}
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets - set(order) if below[net] <= set(order)]
        if not ready:
            raise ValueError("the head columns leave no track order")
        order.append(min(ready, key=lambda net: (net != "G", net in with_heads, net)))
    return order


def channel(cell, up, heads, landings, base, east):
    """VDDA on a wide track at the bottom, then one met2 track per net;
    met1 stubs come up from the devices and down from the heads."""
    order = order_tracks(up, heads, landings)
    centre = {net: base + 1.35 + i * TRACK_PITCH for i, net in enumerate(order)}
    spans = defaultdict(list)
    for x, y, net in up:
        if net == "VDDA":
            box(cell, "met1", x - STUB, y, x + STUB, base + 0.86)
            for via in (base + 0.225, base + 0.625):
                box(cell, "via", x - 0.075, via, x + 0.075, via + 0.15)
        else:
            box(cell, "met1", x - STUB, y, x + STUB, centre[net] + 0.16)
            box(cell, "via", x - 0.075, centre[net] - 0.075, x + 0.075, centre[net] + 0.075)
        spans[net].append(x)
    for x, y, net in heads:
        box(cell, "met1", x - STUB, centre[net] - 0.16, x + STUB, y)
        # a device stub of the same net close by is joined across the gap
        for other, _, same in up:
            if same == net and abs(other - x) < 2 * STUB + 0.14:
                box(cell, "met1", min(x, other), centre[net] - 0.16, max(x, other), centre[net] + 0.16)
        box(cell, "via", x - 0.075, centre[net] - 0.075, x + 0.075, centre[net] + 0.075)
        spans[net].append(x)
    for x, net in landings:
        box(cell, "met2", x - 0.14, centre[net] - 0.185, x + 0.14, centre[net] + 0.185)
        box(cell, "via2", x - 0.1, centre[net] - 0.1, x + 0.1, centre[net] + 0.1)
        spans[net].append(x)

    box(cell, "met2", 0, base, max(spans["VDDA"]) + 0.16, base + 1.0)
    pins = {}
    for net in order:
        right = east if net in PINS_EAST else max(spans[net]) + 0.16
        box(cell, "met2", min(spans[net]) - 0.16, centre[net] - STUB, right, centre[net] + STUB)
        if net in PINS_EAST:
            pins[net] = box(cell, "met2", east - 0.5, centre[net] - STUB, east, centre[net] + STUB)
    return centre, pins, base + 1.35 + (len(order) - 1) * TRACK_PITCH + STUB


# ---------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------

def header(library, name="header"):
    cell = library.new_cell(name)
    up, rails, row_top, row_right = row(cell)
    base = row_top + 0.5

    # floorplan of the plates: Cm on the strap, the reservoir east of it
    cm_size, reservoir_size = 7.3, 30.0
    cm_x = 0.5
    reservoir_x = cm_x + cm_size + 0.3 + PLATE_GAP + 0.3
    reservoir_right = reservoir_x + reservoir_size + 0.3
    east = max(row_right + 0.8, reservoir_right + 0.5)
    g_landing, vss_landing = STRAP + PLATE_GAP + 0.7, reservoir_right - 0.8

    # resistor heads, west to east under the reservoir
    plans, heads, x = [], [], reservoir_x + 0.5
    for west, east_net, length in RESISTORS:
        count = legs(length)
        plans.append((x, length, count))
        last = x + (count - 1) * LEG_PITCH
        heads += [(x, None, west), (last, None, east_net)]
        x = last + 2 * LEG_PITCH

    # channel, then the field above it
    landings = [(g_landing, "G"), (vss_landing, "VSS")]
    order = order_tracks(up, heads, landings)
    channel_top = base + 1.35 + (len(order) - 1) * TRACK_PITCH + STUB
    body = channel_top + 0.6 + HEAD
    heads = [(x, body + 0.05, net) for x, _, net in heads]
    centre, pins, _ = channel(cell, up, heads, landings, base, east)
    field_top = max(serpentine(cell, x0, body, length, count) for x0, length, count in plans)
    field = (reservoir_x + 0.5 - 0.175, body - HEAD, heads[-1][0] + 0.175, field_top)
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.1)):
        box(cell, layer, field[0] - margin, field[1] - margin, field[2] + margin, field[3] + margin)

    # Cm, top plate G, bottom plate VDDA on the strap
    g_y = centre["G"]
    cm_y = max(channel_top + 0.8, g_y + 0.19 + PLATE_GAP + 0.3)
    mim(cell, cm_x, cm_y, cm_size)
    box(cell, "met3", 0, cm_y - 0.3, cm_x + cm_size + 0.3, cm_y + cm_size + 0.3)
    box(cell, "met3", g_landing - 0.25, g_y - 0.25, g_landing + 0.25, g_y + 0.25)
    box(cell, "via3", g_landing - 0.1, g_y - 0.1, g_landing + 0.1, g_y + 0.1)
    box(cell, "met4", g_landing - 0.3, g_y - 0.19, g_landing + 0.3, cm_y + 0.5)

    # reservoir, top plate VDDA, bottom plate VSS down to its track
    reservoir_y = channel_top + 0.8
    mim(cell, reservoir_x, reservoir_y, reservoir_size)
    plate = (reservoir_x - 0.3, reservoir_y - 0.3, reservoir_right, reservoir_y + reservoir_size + 0.3)
    box(cell, "met3", *plate)
    box(cell, "met3", reservoir_right - 1.6, centre["VSS"] - 0.19, reservoir_right, plate[1])
    top = max(plate[3], field_top + 0.3)

    # VDDA strap, to the channel and to the reservoir's top plate
    strap = box(cell, "met3", 0, base, STRAP, top)
    cuts(cell, "via2", 0.2, base + 0.1, STRAP - 0.2, base + 0.9, 0.2, 0.4)
    lead = (cm_y + cm_size + 1.0, reservoir_y + reservoir_size - 0.3)
    box(cell, "met4", 0.1, lead[0], reservoir_x + 1.0, lead[1])
    cuts(cell, "via3", 0.2, lead[0] + 0.1, STRAP - 0.2, lead[1] - 0.1, 0.2, 0.4)

    pins |= {"VDDA": strap, "VDD": rails["VDD"][0], "VSS": rails["VSS"][-1]}
    return cell, {net: (shape.layer, shape.datatype, shape) for net, shape in pins.items()}


# ---------------------------------------------------------------------
# Stand-alone GDS
# ---------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: header.py OUT.gds [TOP]")
    library = gdstk.Library()
    cell, pins = header(library)
    top = library.new_cell(argv[2] if len(argv) == 3 else "header_top")
    top.add(gdstk.Reference(cell))
    for port in PORTS:
        layer, _, shape = pins[port]
        (x0, y0), (x1, y1) = shape.bounding_box()
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=16))
        top.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=5))
    library.write_gds(argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
