# =====================================================================
# netlist.py   Finds devices in a flat SPICE netlist by their nets
# =====================================================================
"""Locate transistors of a flattened, renumbered netlist by their nets.

An extracted core keeps net names but renumbers devices, and the
extractor picks source and drain itself, so a cell's Q-side pull-up is
the PMOS with its gate on QB and its channel between Q and VDDA.
"""

PMOS_MODEL = "sky130_fd_pr__pfet_01v8"


class NetlistError(ValueError):
    """A netlist that does not name exactly one device asked for."""


def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Map each subcircuit name to its ports and its instance lines, split into tokens."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            found[current] = {"ports": ports, "devices": []}
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError("'.ends' without '.subckt'")
            current = None
        elif current is not None and tokens[0][0] in "xm":
            found[current]["devices"].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def _nodes_and_model(tokens):
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 3:
        raise NetlistError(f"device {tokens[0]} has too few nodes: {' '.join(tokens)}")
    return plain[:-1], plain[-1]


def devices(cells, subcircuit, model):
    """Name and nodes of each `model` transistor in `subcircuit`; other devices are passed over."""
    subcircuit = subcircuit.lower()
    if subcircuit not in cells:
        raise NetlistError(f"no subcircuit {subcircuit}; found {', '.join(sorted(cells)) or 'none'}")
    for tokens in cells[subcircuit]["devices"]:
        nodes, device_model = _nodes_and_model(tokens)
        if device_model != model.lower():
            continue
        if len(nodes) != 4:
            raise NetlistError(f"transistor {tokens[0]} has {len(nodes)} nodes: {' '.join(tokens)}")
        yield tokens[0], nodes


def find_device(text, subcircuit, gate, channel, model=PMOS_MODEL, cells=None):
    """Name of the one `model` device in `subcircuit` with its gate on `gate` and its
    source and drain on the two nets of `channel`, in either order."""
    cells = subcircuits(text) if cells is None else cells
    gate = gate.lower()
    wanted = sorted(net.lower() for net in channel)
    matches = [name for name, nodes in devices(cells, subcircuit, model)
               if nodes[1] == gate and sorted((nodes[0], nodes[2])) == wanted]
    if len(matches) != 1:
        raise NetlistError(
            f"{len(matches)} devices of {model} in {subcircuit} have gate {gate} and channel "
            f"{' and '.join(wanted)}: {', '.join(matches) or 'none'}")
    return matches[0]


def pullup_paths(text, cells_at, top="core", supply="vdda"):
    """Instance path below `top` of the Q-side pull-up of each cell instance in `cells_at`.

    A flat netlist, as extracted, holds every device in `top` with nets
    such as xc15_14_q. A schematic keeps the cells as instances of leaf
    subcircuits, whose pull-up is found once in each leaf by its own nets.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top}; found {', '.join(sorted(cells)) or 'none'}")
    devices = cells[top.lower()]["devices"]
    flat = any(_nodes_and_model(tokens)[1] == PMOS_MODEL for tokens in devices)
    if flat:
        return {instance: find_device(text, top, f"{instance}_qb", (f"{instance}_q", supply), cells=cells)
                for instance in cells_at}
    leaves = {tokens[0]: _nodes_and_model(tokens)[1] for tokens in devices}
    found = {}
    paths = {}
    for instance in cells_at:
        if instance not in leaves:
            raise NetlistError(f"no instance {instance} in {top}")
        leaf = leaves[instance]
        if leaf not in found:
            found[leaf] = find_device(text, leaf, "qb", ("q", supply), cells=cells)
        paths[instance] = f"{instance}.{found[leaf]}"
    return paths


def cross_coupled_pullups(text, exclude=(), top="core", supply="vdda", model=PMOS_MODEL):
    """One pull-up of each cross-coupled PMOS pair in a flat `top` whose nets are not in `exclude`.

    Ring cells on the same nets match either way round, so the extractor
    gives their storage nodes no schematic names. Each such cell shows up
    as two PMOS with their channels on VDDA, each gated by the other's
    storage node. The device gated by the node that sorts first is taken.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top}")
    skip = {net.lower() for net in exclude} | set(cells[top.lower()]["ports"])
    storage = {}
    for name, nodes in devices(cells, top, model):
        channel = {nodes[0], nodes[2]}
        if supply not in channel or len(channel) != 2:
            continue
        node = (channel - {supply}).pop()
        if node in skip or nodes[1] in skip or node.startswith("xhdr"):
            continue
        storage[node] = (name, nodes[1])
    chosen = []
    for node, (name, gate) in sorted(storage.items()):
        partner = storage.get(gate)
        if partner is None or partner[1] != node:
            raise NetlistError(f"pull-up {name} on {node} has no cross-coupled partner")
        if gate < node:
            continue
        chosen.append(partner[0])
    return chosen
