#!/usr/bin/env python3
# =====================================================================
# core.py   Drawn core: array, ring and header devices
# =====================================================================
"""Place the array and the header's analog part and write the leaf cell core.

    python3 layout/core.py OUT.gds

The array sits at the origin with its wordline pins on the west edge
and its bitline pins on the south edge. The header sits to the east and
feeds VDDA into the array's east strap. The cell is flattened, so the
GDS holds the one leaf cell core, with every port labelled on metal.
"""

import importlib.util
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent

MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET3 = (70, 20)

HEADER_GAP = 1.0      # array's east VSS strap to the header's VDDA strap
VSS_RUN = (-3.0, -2.0)   # met2 VSS run under the header's south rail
VSS_DROP = 1.0        # drop onto the header's VSS rail, east of its west end
VIA_CUT = 0.15


def load(name):
    """Import a sibling module by path; `array` is also a standard library module."""
    spec = importlib.util.spec_from_file_location(f"layout_{name}", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def box(cell, layer, x0, y0, x1, y1):
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def moved(shape, dx, dy):
    copy = shape.copy()
    copy.translate(dx, dy)
    return copy


def core(library):
    array_module, header_module = load("array"), load("header")
    array_cell, array_pins = array_module.array(library)
    header_cell, header_pins = header_module.header(library)

    cell = library.new_cell("core")
    cell.add(gdstk.Reference(array_cell))
    (_, array_south), _ = array_cell.bounding_box()
    vss_strap = array_pins["VSS"][2]
    (strap_x0, _), (strap_x1, strap_y1) = vss_strap.bounding_box()
    origin = (strap_x1 + HEADER_GAP, array_south)
    cell.add(gdstk.Reference(header_cell, origin))

    # VDDA bridge on met3, over the array's VSS strap
    (vdda_x0, vdda_y0), (vdda_x1, vdda_y1) = array_pins["VDDA"][2].bounding_box()
    (_, header_y0), (header_x1, header_y1) = moved(header_pins["VDDA"][2], *origin).bounding_box()
    low, high = max(vdda_y0, header_y0) + 0.2, min(vdda_y1, header_y1) - 0.2
    box(cell, MET3, vdda_x0, low, header_x1, high)

    # VSS run on met2 under the header, up to its south rail
    box(cell, MET2, strap_x0, VSS_RUN[0], strap_x1, strap_y1)
    (rail_x0, rail_y0), (_, rail_y1) = moved(header_pins["VSS"][2], *origin).bounding_box()
    drop = rail_x0 + VSS_DROP
    box(cell, MET2, strap_x0, VSS_RUN[0], drop + 0.5, VSS_RUN[1])
    box(cell, MET2, drop - 0.5, VSS_RUN[0], drop + 0.5, rail_y1)
    middle = (rail_y0 + rail_y1) / 2
    for offset in (-0.33, 0.0, 0.33):
        x = drop + offset
        box(cell, VIA, x - VIA_CUT / 2, middle - VIA_CUT / 2, x + VIA_CUT / 2, middle + VIA_CUT / 2)

    # ports: the array's, then the header's moved into place
    pins = dict(array_pins)
    for port, (layer, datatype, shape) in header_pins.items():
        if port not in ("VDDA", "VSS"):
            pins[port] = (layer, datatype, moved(shape, *origin))

    cell.flatten()
    array_module.add_pins(cell, pins)
    return cell


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "build/gds/core.gds")
    work = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = core(work)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    main(sys.argv)
