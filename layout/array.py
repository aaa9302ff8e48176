#!/usr/bin/env python3
# =====================================================================
# array.py   Bitcell, dummy cell and the ringed 16 x 16 array
# =====================================================================
"""Draw the PUF array of scrampkey in gdstk.

Every cell is the same point-symmetric cell: the half on the left of
the centre is drawn and turned through 180 degrees about the centre to
give the other half, so Q and QB see the same wires. Rows are placed by
translation and columns are mirrored in x, so the surroundings of every
cell are point-symmetric about its centre as well. Across a row edge a
storage node faces the taps and supply contacts of the next row, not a
storage node, and nothing is shared there: each cell has its own
bitline contact and taps. Across a column edge the wordline contact and
the VSS line are shared with the mirrored neighbour. The ring cells are
bitcells too, so an edge cell has storage nodes on every side, as an
interior cell does.

    python3 layout/array.py OUT.gds [TOP]
"""

import sys

import gdstk

# ---------------------------------------------------------------------
# Layers (layer, datatype)
# ---------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

LABEL = 5
PIN   = 16

# ---------------------------------------------------------------------
# Cell geometry (um)
# ---------------------------------------------------------------------

ROWS    = 16
COLUMNS = 16

WIDTH  = 4.85
HEIGHT = 2.19             # taps and access diffusion 0.075 (poly.4) clear of the shield

# columns of the left half
NDIFF_X0   = 0.415        # pull-down diffusion, 0.64 wide; gate end 0.21 (poly.2) from the wordline column
ACCESS_X0  = 0.635        # access diffusion, 0.42 wide, flush with its inner side
NDIFF_X1   = 1.055
PDIFF_X0   = 1.685        # pull-up diffusion, 0.42 wide
PDIFF_X1   = 2.105
NSDM_X1    = 1.56         # n implant of the middle band
PSDM_X1    = 1.18         # p implant of the tap band

# rows of the left half
ACCESS_Y0  = 0.15         # access diffusion end
BITLINE_Y  = 0.275        # bitline contact, 0.04 inside the diffusion end
WORDLINE_Y = 0.535
NODE_Y     = 0.755        # Q contacts
STEP_Y     = 0.975        # access to pull-down width step
GATE_Y     = 1.34         # left inverter gate, driven by QB
SOURCE_Y   = 1.555        # VSS and VDDA contacts
TAP_Y      = 1.715        # butted taps from here up
TIE_Y      = 1.915        # tap contacts and supply bars
TAP_Y1     = 2.04         # tap end

SHIELD     = 0.075        # half width of the VSS poly on the row edge
COVER_Y    = 1.475        # wordline poly on the column edge, 0.135 past the gate

CUT      = 0.17           # licon and mcon
HALF     = CUT / 2
VIA_CUT  = 0.15
VIA2_CUT = 0.20
SPACE    = 0.17           # li1 spacing


def snap(value):
    return round(value / 0.005) * 0.005


class Half:
    """Draws a shape and its image turned about the cell centre."""

    def __init__(self, cell, width=WIDTH, height=HEIGHT):
        self.cell, self.width, self.height = cell, width, height

    def box(self, layer, x0, y0, x1, y1, image=True):
        shapes = [(x0, y0, x1, y1)]
        if image:
            shapes.append((self.width - x1, self.height - y1, self.width - x0, self.height - y0))
        for a, b, c, d in shapes:
            self.cell.add(gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d)),
                                          layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size=CUT, image=True):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, image)


# ---------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------

def _frame(cell):
    """Devices, taps, supplies, shields and bitline contacts common to both cells."""
    half = Half(cell)
    w, h = WIDTH, HEIGHT
    access_x = (ACCESS_X0 + NDIFF_X1) / 2
    source_x = (NDIFF_X0 + NDIFF_X1) / 2
    pdiff_x = (PDIFF_X0 + PDIFF_X1) / 2

    # wells and implants
    half.box(NWELL, PDIFF_X0 - 0.18, -0.18, w - PDIFF_X0 + 0.18, h + 0.18, image=False)
    half.box(NSDM, 0, 0, NSDM_X1, TAP_Y)
    half.box(PSDM, NSDM_X1, h - TAP_Y, w - NSDM_X1, TAP_Y, image=False)
    half.box(PSDM, 0, TAP_Y, PSDM_X1, h)
    half.box(NSDM, PSDM_X1, TAP_Y, w, h)

    # diffusion, with the taps butted to the source ends
    half.box(DIFF, ACCESS_X0, ACCESS_Y0, NDIFF_X1, STEP_Y)
    half.box(DIFF, NDIFF_X0, STEP_Y, NDIFF_X1, TAP_Y)
    half.box(TAP, NDIFF_X0, TAP_Y, NDIFF_X1, TAP_Y1)
    half.box(DIFF, PDIFF_X0, NODE_Y - HALF - 0.04, PDIFF_X1, TAP_Y)
    half.box(TAP, PDIFF_X0, TAP_Y, PDIFF_X1, TAP_Y1)

    # poly: wordline stub shared with the x neighbour, inverter gate out to its pad at the centre
    half.box(POLY, -0.165, WORDLINE_Y - 0.075, NDIFF_X1 + 0.13, WORDLINE_Y + 0.075)
    half.box(POLY, -0.165, WORDLINE_Y - 0.135, 0.165, WORDLINE_Y + 0.135)
    half.box(POLY, NDIFF_X0 - 0.13, GATE_Y - 0.075, w / 2 + 0.165, GATE_Y + 0.075)
    half.box(POLY, w / 2 - 0.165, GATE_Y - 0.135, w / 2 + 0.165, GATE_Y + 0.135)
    half.cut(LICON, 0, WORDLINE_Y)
    half.cut(LICON, w / 2, GATE_Y)

    # The wordline poly runs up the column edge past the gate end, so the
    # gate ends of mirrored neighbours face the wordline and not each other.
    half.box(POLY, -0.075, WORDLINE_Y, 0.075, COVER_Y)

    # VSS poly along the row edge, between the gates of one row and the
    # next, tied at the corner to the VSS bar
    half.box(POLY, 0, -SHIELD, w, SHIELD)
    half.box(POLY, -0.165, h - 0.135, 0.165, h + 0.135)
    half.cut(LICON, 0, h)

    # The wordline npc runs down to the row edge to merge with the tie
    # npc of the row below, because npc pieces closer than 0.27 must be merged.
    half.box(NPC, -0.185, 0, 0.185, WORDLINE_Y + HALF + 0.1)
    half.box(NPC, -0.185, h - 0.185, 0.185, h + 0.185)
    half.box(NPC, w / 2 - 0.185, h - GATE_Y - HALF - 0.1, w / 2 + 0.185, GATE_Y + HALF + 0.1, image=False)

    # diffusion and tap contacts
    for x, y in ((access_x, BITLINE_Y), (access_x, NODE_Y), (source_x, SOURCE_Y), (source_x, TIE_Y),
                 (pdiff_x, NODE_Y), (pdiff_x, SOURCE_Y), (pdiff_x, TIE_Y)):
        half.cut(LICON, x, y)

    # local interconnect
    half.box(LI, -HALF, WORDLINE_Y - HALF - 0.08, HALF, h / 2 + HALF)
    half.box(LI, access_x - HALF, BITLINE_Y - HALF - 0.08, access_x + HALF, BITLINE_Y + HALF + 0.08)
    half.box(LI, source_x - HALF, SOURCE_Y - HALF - 0.08, source_x + HALF, TIE_Y + HALF + 0.08)
    half.box(LI, pdiff_x - HALF, SOURCE_Y - HALF - 0.08, pdiff_x + HALF, TIE_Y + HALF + 0.08)
    half.box(LI, -HALF, TIE_Y, HALF, h + HALF + 0.08)

    # Supply bars along the tap band, VSS from the corner and VDDA on to
    # the bitline contact of the other half. With the bitline pad they
    # cover every storage bar seen across the row edge, so li1 of one
    # row does not face li1 of the next.
    vdda_end = w - access_x - HALF - SPACE
    half.box(LI, -HALF, TIE_Y - HALF, pdiff_x - HALF - SPACE, TIE_Y + HALF)
    half.box(LI, pdiff_x - HALF, TIE_Y - HALF, vdda_end, TIE_Y + HALF)

    # stacks to metal: wordline, bitline, VSS corner, VDDA
    half.cut(MCON, 0, h / 2)
    for x, y in ((access_x, BITLINE_Y), (0, TIE_Y), (pdiff_x, TIE_Y)):
        half.cut(MCON, x, y)
        half.box(MET1, x - 0.14, y - 0.16, x + 0.14, y + 0.16)
        half.cut(VIA, x, y, VIA_CUT)
    half.box(MET1, -0.145, h / 2 - 0.13, w + 0.145, h / 2 + 0.13, image=False)

    # The supply bars are doubled on met1. Through the gaps between the
    # contact pads the met1 wordline of the row below reached the Q bar
    # (3.4 aF from an edge row to WLR).
    half.box(MET1, -0.14, TIE_Y - 0.16, pdiff_x - 0.28, TIE_Y + 0.16)
    half.box(MET1, pdiff_x - 0.14, TIE_Y - 0.16, w - access_x - 0.28, TIE_Y + 0.16)

    half.box(MET2, access_x - 0.13, -0.16, access_x + 0.13, h + 0.16)
    half.box(MET2, -0.13, -0.16, 0.13, h + 0.16)
    half.box(MET2, pdiff_x - 0.185, TIE_Y - 0.185, pdiff_x + 0.185, TIE_Y + 0.185)
    half.cut(VIA2, pdiff_x, TIE_Y, VIA2_CUT)

    # VDDA runs on met3 along the column, over the pull-ups and clear of
    # the bitlines. Rows of met3 across the cell put about 1.8 fF from each
    # bitline to VDDA, and the bitline precharge at power-up kicked VDDA.
    half.box(MET3, pdiff_x - 0.2, -0.2, pdiff_x + 0.2, h + 0.2)
    return half


def bitcell(library, name="bitcell"):
    cell = library.new_cell(name)
    half = _frame(cell)
    access_x = (ACCESS_X0 + NDIFF_X1) / 2
    w, h = WIDTH, HEIGHT

    # Q bar over both drains to the right gate pad
    half.box(LI, access_x - HALF - 0.08, NODE_Y - HALF, w / 2 + 0.165, NODE_Y + HALF)
    half.box(LI, w / 2 - 0.165, NODE_Y - HALF, w / 2 + 0.165, h - GATE_Y + HALF)
    return cell


def dummycell(library, name="dummycell"):
    """The bitcell under its own name, for the ring."""
    return bitcell(library, name)


# ---------------------------------------------------------------------
# Array with dummy ring
# ---------------------------------------------------------------------

STRAP_GAP   = 0.40        # edge of the cells to the VSS straps
STRAP_WIDTH = 0.40
PIN_REACH   = 0.60        # wordline and bitline ends beyond the cells
VDDA_GAP    = 0.50
VDDA_WIDTH  = 2.00
SPINE_X     = -0.42       # WLR spine on met2, west of the column edge line
VSS_GAP     = 0.40        # VDDA strap to the east VSS strap
VSS_WIDTH   = 1.00


def _place(cell, child, column, row):
    """Places a cell at a grid site, mirrored in x on odd columns."""
    flip = column % 2 == 1
    x = (column + flip) * WIDTH
    rotation = 3.141592653589793 if flip else 0
    cell.add(gdstk.Reference(child, (snap(x), snap(row * HEIGHT)), rotation=rotation, x_reflection=flip))


def _box(cell, layer, x0, y0, x1, y1):
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def _cut(cell, layer, x, y, size):
    return _box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def array(library, name="array", rows=ROWS, columns=COLUMNS):
    """Returns the array cell and its pins as {port: (layer, datatype, polygon)}."""
    bit, dummy = bitcell(library), dummycell(library)
    cell = library.new_cell(name)
    across, up = columns + 2, rows + 2
    right, top = across * WIDTH, up * HEIGHT
    access_x = (ACCESS_X0 + NDIFF_X1) / 2

    for row in range(up):
        for column in range(across):
            ring = row in (0, up - 1) or column in (0, across - 1)
            _place(cell, dummy if ring else bit, column, row)

    # bitline x positions, mirrored on odd columns
    def bitlines(column):
        x0 = column * WIDTH
        left, other = x0 + access_x, x0 + WIDTH - access_x
        return (other, left) if column % 2 else (left, other)

    # VSS straps north and south, joined by the met2 line on every column edge
    south = (-STRAP_GAP - STRAP_WIDTH, -STRAP_GAP)
    north = (top + STRAP_GAP, top + STRAP_GAP + STRAP_WIDTH)
    east = right + VDDA_GAP
    strap_x0 = east + VDDA_WIDTH + VSS_GAP
    strap_x1 = strap_x0 + VSS_WIDTH
    for y0, y1 in (south, north):
        _box(cell, MET1, -0.2, y0, strap_x1, y1)
    ties = [edge * WIDTH for edge in range(across + 1)]
    for x in ties:
        _box(cell, MET2, x - 0.13, south[0], x + 0.13, 0)
        _box(cell, MET2, x - 0.13, top, x + 0.13, north[1])
        for y0, y1 in (south, north):
            _cut(cell, VIA, x, (y0 + y1) / 2, VIA_CUT)

    # east VSS strap, tied to the north and south straps
    vss = _box(cell, MET2, strap_x0, south[0], strap_x1, north[1])
    middle = (strap_x0 + strap_x1) / 2
    for y0, y1 in (south, north):
        for offset in (-0.32, 0, 0.32):
            _cut(cell, VIA, middle + offset, (y0 + y1) / 2, VIA_CUT)

    pins = {}

    # Both ring rows and so the four corners share WLR, joined by a met2
    # spine west of the array. It must stay clear of the VSS line on x = 0.
    lowest, highest = 0.5 * HEIGHT, (up - 0.5) * HEIGHT
    west = -PIN_REACH
    for y in (lowest, highest):
        _box(cell, MET1, west, y - 0.13, right + 0.2, y + 0.13)
        _cut(cell, VIA, SPINE_X, y, VIA_CUT)
    _box(cell, MET2, SPINE_X - 0.13, lowest - 0.16, SPINE_X + 0.13, highest + 0.16)
    shape = gdstk.rectangle((snap(west), snap(lowest - 0.13)), (snap(west + 0.3), snap(lowest + 0.13)))
    pins["WLR"] = (*MET1, shape)

    # data and ring-column bitlines run out to the south edge
    bottom = south[0] - PIN_REACH + STRAP_WIDTH
    south_pins = [(f"{prefix}{column}", x) for column in range(columns)
                  for prefix, x in zip(("BL", "BLB"), bitlines(column + 1))]
    south_pins += [(f"{prefix}{side}", x) for side, column in enumerate((0, across - 1))
                   for prefix, x in zip(("RBL", "RBLB"), bitlines(column))]
    for name, x in south_pins:
        _box(cell, MET2, x - 0.13, bottom, x + 0.13, 0)
        shape = gdstk.rectangle((snap(x - 0.13), snap(bottom)), (snap(x + 0.13), snap(bottom + 0.3)))
        pins[name] = (*MET2, shape)

    # wordlines run out to the west edge
    for row in range(rows):
        y = (row + 1.5) * HEIGHT
        _box(cell, MET1, west, y - 0.13, 0, y + 0.13)
        shape = gdstk.rectangle((snap(west), snap(y - 0.13)), (snap(west + 0.3), snap(y + 0.13)))
        pins[f"WL{row}"] = (*MET1, shape)

    # VDDA columns of met3 joined on the outer edges of the ring rows and
    # run to the strap on the east edge
    for edge in (0, up):
        _box(cell, MET3, 0, edge * HEIGHT - 0.2, east, edge * HEIGHT + 0.2)
    vdda = _box(cell, MET3, east, -0.2, east + VDDA_WIDTH, top + 0.2)

    pins["VDDA"] = (*MET3, vdda.copy())
    pins["VSS"] = (*MET2, vss.copy())
    return cell, pins


# ---------------------------------------------------------------------
# Top cell with labels
# ---------------------------------------------------------------------

def add_pins(cell, pins):
    """Puts each port's pin shape and label on its metal in `cell`."""
    for port, (layer, datatype, shape) in pins.items():
        pin = shape.copy()
        pin.layer, pin.datatype = layer, PIN
        cell.add(pin)
        (x0, y0), (x1, y1) = shape.bounding_box()
        cell.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=LABEL))


def labelled(library, child, pins, name):
    """Wraps a cell in a top cell that labels each port on its metal."""
    cell = library.new_cell(name)
    cell.add(gdstk.Reference(child))
    add_pins(cell, pins)
    return cell


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/gds/array.gds"
    name = argv[2] if len(argv) > 2 else "array_top"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = array(library)
    labelled(library, cell, pins, name)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv)
