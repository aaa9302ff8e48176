# =====================================================================
# coupling.py   Q/QB coupling imbalance of the extracted core
# =====================================================================
"""Compare each cell's Q couplings with its QB couplings.

The cell is point-symmetric and its neighbours are mirrored, so Q sees
on its side what QB sees on the other. Nets that move together in the
ramp are compared in groups: Q's own bitline against QB's, the row
wordlines together, the other bitlines and the ring column bitlines
together (all held at VSS until DONE). Every other net is compared on
its own: the ring rows' wordline WLR, which has a driver of its own and
does not fall with the row wordlines at the erase release, VDDA, VSS,
the header's nets, and each storage node of the other cells, whose cells decide apart, so that a cell whose Q couples
to a neighbour's Q while its QB couples to another neighbour's QB shows
both couplings. Ring cell nodes keep the extractor's names. The
imbalance of a net or group is Q's capacitance to it minus QB's.
"""

import re
from dataclasses import dataclass

from scrampkey.netlist import NetlistError, logical_lines

ROWS = 16
COLUMNS = 16

# Budgets in aF: nets that move in the ramp, and static nets
MOVING_BUDGET_AF = 2.0
STATIC_BUDGET_AF = 10.0
STATIC_NETS = {"vss", "vdd", "0"}

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Imbalance:
    cell: str
    net: str
    q_af: float
    qb_af: float
    budget_af: float

    @property
    def difference_af(self):
        return self.q_af - self.qb_af

    @property
    def used(self):
        return abs(self.difference_af) / self.budget_af


def value_farads(text):
    """A SPICE capacitance such as 0.31f, 3.1e-16 or 2.5fF, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"capacitance {text!r} cannot be read")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def capacitors(text, subcircuit="core"):
    """Map each unordered net pair of `subcircuit` to its summed capacitance in farads."""
    pairs = {}
    inside = False
    found = False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            inside = tokens[1] == subcircuit
            found = found or inside
        elif tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0].startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"capacitor line cannot be read: {line}")
            first, second = tokens[1], tokens[2]
            value = value_farads(tokens[3].split("=")[-1])
            if first != second:
                key = tuple(sorted((first, second)))
                pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {subcircuit}")
    return pairs


def group(net, column):
    """Group of `net` as seen from Q of a cell in `column`, and as seen from QB."""
    if net in (f"bl{column}", f"blb{column}"):
        return "own bitline", "own bitline"
    if re.fullmatch(r"r?blb?\d+", net):
        return "other bitlines", "other bitlines"
    if re.fullmatch(r"wl\d+", net):
        return "wordlines", "wordlines"
    # WLR, VDDA, VSS, the header's nets and every storage node of
    # another cell, each on its own
    return net, net


def budget(name):
    return STATIC_BUDGET_AF if name in STATIC_NETS else MOVING_BUDGET_AF


def cell_imbalances(pairs, row, column):
    """Imbalance of cell (row, column) on every group of nets that Q or QB couples to."""
    cell = f"xc{row}_{column}"
    q, qb = f"{cell}_q", f"{cell}_qb"
    to_q, to_qb = {}, {}
    seen = set()
    for (first, second), value in pairs.items():
        for node, table in ((q, to_q), (qb, to_qb)):
            if node in (first, second):
                other = second if first == node else first
                if other in (q, qb):
                    continue
                seen.add(node)
                if other in (f"bl{column}", f"blb{column}"):
                    facing = (other == f"bl{column}") == (node == q)
                    name = "own bitline" if facing else "own far bitline"
                else:
                    name = group(other, column)[0]
                table[name] = table.get(name, 0.0) + value
    if seen != {q, qb}:
        raise NetlistError(f"no capacitance found on {q} or {qb}")
    return [Imbalance(cell, name, to_q.get(name, 0.0) * 1e18, to_qb.get(name, 0.0) * 1e18, budget(name))
            for name in sorted(set(to_q) | set(to_qb))]


def worst(pairs):
    """Every cell's imbalances, and the one that uses most of its budget."""
    listing = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            listing += cell_imbalances(pairs, row, column)
    if not listing:
        raise NetlistError("no coupling to compare")
    return listing, max(listing, key=lambda item: item.used)
