# =====================================================================
# netlist.py   Finds devices in a flat SPICE netlist by their nets
# =====================================================================
"""Locate one transistor of a flattened, renumbered netlist.

An extracted core keeps net names but renumbers devices, so the offset
bench finds the nominal cell's pull-up as the PMOS whose drain is on Q
and whose gate is on QB.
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
    if len(plain) < 5:
        raise NetlistError(f"device {tokens[0]} has too few nodes: {' '.join(tokens)}")
    return plain[:-1], plain[-1]


def find_device(text, subcircuit, drain, gate, model=PMOS_MODEL):
    """Name of the one `model` device in `subcircuit` with its drain on `drain` and gate on `gate`."""
    cells = subcircuits(text)
    subcircuit = subcircuit.lower()
    if subcircuit not in cells:
        raise NetlistError(f"no subcircuit {subcircuit}; found {', '.join(sorted(cells)) or 'none'}")
    matches = []
    for tokens in cells[subcircuit]["devices"]:
        nodes, device_model = _nodes_and_model(tokens)
        if device_model == model.lower() and nodes[0] == drain.lower() and nodes[1] == gate.lower():
            matches.append(tokens[0])
    if len(matches) != 1:
        raise NetlistError(
            f"{len(matches)} devices of {model} in {subcircuit} have drain {drain} and gate {gate}: "
            f"{', '.join(matches) or 'none'}")
    return matches[0]
